settled amplitude of the macro
.include $ROOT/cells/agc_top.spice
.include $ROOT/benches/stimulus.inc

* enable after 0.2 us, 20 ns edge behind 1 kohm
ven en_drive 0 pwl(0 0 0.2u 0 0.22u {vdd})
ren en_drive en 1k

* input tone from IN to VSS
iin in_src 0 sin(0 {iin_pk} 2meg)

* OUT held at vdd/2, then 0.4 V, then vdd - 0.4 V
vhold hold 0 pwl(0 {vdd/2} 14u {vdd/2} 14.1u 0.4 18u 0.4 18.1u {vdd-0.4})

.options method=gear
.control
set num_threads=1
save vdd#branch vhold#branch vin_probe#branch vcm
tran 5n 22u 0 5n
let iout = -vhold#branch
let idd = -vdd#branch
let iin = vin_probe#branch
let vcm = v(vcm)
set wr_singlescale
set wr_vecnames
wrdata amplitude.txt iout vcm idd iin
.endc
.end
