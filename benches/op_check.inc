* operating point against a settled transient
* The AC analyses linearise around an operating point that ngspice reaches
* from the .nodeset hints. A transient from zero state, with the generator's
* own start-up, settles where the circuit runs. The post compares the two.
* Gear integration: the trapezoidal rule stalled in the start-up of one mismatch sample
.options method=gear
.control
set num_threads=1
op
let ib = i(vnbcopy)
let iref_line = i(vnrcopy)
let vtop = v(xcore.vtop)
let vin = v(in)
let vicore = v(icore)
echo "ib iref vtop in icore" > op_check.txt
echo "$&ib $&iref_line $&vtop $&vin $&vicore" >> op_check.txt
tran 20n 30u 0 20n uic
meas tran tr_ib avg i(vnbcopy) from=28u to=30u
meas tran tr_iref avg i(vnrcopy) from=28u to=30u
meas tran tr_vtop avg v(xcore.vtop) from=28u to=30u
meas tran tr_in avg v(in) from=28u to=30u
meas tran tr_icore avg v(icore) from=28u to=30u
echo "$&tr_ib $&tr_iref $&tr_vtop $&tr_in $&tr_icore" >> op_check.txt
destroy all
.endc
