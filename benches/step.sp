input step of the macro
.include $ROOT/cells/agc_top.spice
.include $ROOT/benches/stimulus.inc

ven en_drive 0 pwl(0 0 0.2u 0 0.22u {vdd})
ren en_drive en 1k

* tone of 1 uA peak, 10 uA from 8 us to 34 us, with 20 ns steps at zero crossings
* Hold each level 26 us, because the last approach to the band is slow and a
* final read earlier sits a few tenths of a dB off the settled level.
vamplitude amplitude 0 pwl(0 1 8u 1 8.02u 10 34u 10 34.02u 1)
bin in_src 0 i = 1u * v(amplitude) * sin(2 * pi * 2meg * time)
vhold hold 0 {vdd/2}

.options method=gear
.control
set num_threads=1
save vhold#branch vin_probe#branch vcm
tran 5n 60u 0 5n
let iout = -vhold#branch
let iin = vin_probe#branch
let vcm = v(vcm)
set wr_singlescale
set wr_vecnames
wrdata step.txt iout vcm iin
.endc
.end
