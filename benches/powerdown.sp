power-down current of the macro
.include $ROOT/cells/agc_top.spice
.include $ROOT/benches/stimulus.inc

* enable held low while the reference and the tone keep running
ven en_drive 0 0
ren en_drive en 1k
.param iin_mid = 3.162u
iin in_src 0 sin(0 {iin_mid} 2meg)
vhold hold 0 {vdd/2}

.options method=gear
.control
set num_threads=1
save vdd#branch
tran 5n 5u 0 5n
let idd = -vdd#branch
meas tran idd_avg avg idd from=3u to=5u
let idd_ua = idd_avg * 1e6
print idd_ua
.endc
.end
