enable to output of the macro
.include $ROOT/cells/agc_top.spice
.include $ROOT/benches/stimulus.inc

* enable at 1 us with the reference already flowing
ven en_drive 0 pwl(0 0 1u 0 1.02u {vdd})
ren en_drive en 1k

* mid-span tone
.param iin_mid = 3.162u
iin in_src 0 sin(0 {iin_mid} 2meg)
vhold hold 0 {vdd/2}

.options method=gear
.control
set num_threads=1
save vhold#branch
tran 5n 14u 0 5n
let iout = -vhold#branch
set wr_singlescale
set wr_vecnames
wrdata enable.txt iout
.endc
.end
