* gain core and buffer, driven from the bias block, for the model's fit

vdd vdd 0 {vdd}
ven en 0 {vdd}
.include $ROOT/benches/reference.inc
xbias vdd 0 en iref nb pb nc pc nr pr eni enb agc_bias
.nodeset v(nb)=0.4 v(pb)={vdd-0.51} v(nc)=0.7 v(pc)=0.32 v(nr)=0.34 v(pr)={vdd-0.45}

* control current as a multiple of Io = 1.5 times the pin current: the law's
* 17 steps of 0.1 Io, then 1.0, 1.6 and 2.2 Io for the amplitude sweeps
vratio ratio 0 pwl(0 0.8 0.75u 0.8 0.77u 0.9 1.5u 0.9 1.52u 1 2.25u 1 2.27u 1.1 3u 1.1 3.02u 1.2 3.75u 1.2
+ 3.77u 1.3 4.5u 1.3 4.52u 1.4 5.25u 1.4 5.27u 1.5 6u 1.5 6.02u 1.6 6.75u 1.6 6.77u 1.7
+ 7.5u 1.7 7.52u 1.8 8.25u 1.8 8.27u 1.9 9u 1.9 9.02u 2 9.75u 2 9.77u 2.1 10.5u 2.1
+ 10.52u 2.2 11.25u 2.2 11.27u 2.3 12u 2.3 12.02u 2.4 12.75u 2.4 12.77u 1 15.75u 1 15.77u 1.6
+ 18.75u 1.6 18.77u 2.2)
bctl 0 ictl i = 1.5 * i(vref_probe) * v(ratio)

* input: 0.3 uA at 2 MHz and 0.1 uA at 10 MHz for the law and the pole, then
* the 2 MHz tone alone at 0.5, 1, 2 and 3 times the mid-span level of each control
vtone2 tone2 0 pwl(0 0.3 12.75u 0.3 12.77u 5 13.5u 5 13.52u 10 14.25u 10 14.27u 20 15u 20 15.02u 30 15.75u 30
+ 15.77u 1.581 16.5u 1.581 16.52u 3.162 17.25u 3.162 17.27u 6.324 18u 6.324 18.02u 9.486
+ 18.75u 9.486 18.77u 0.5 19.5u 0.5 19.52u 1 20.25u 1 20.27u 2 21u 2 21.02u 3)
vtone10 tone10 0 pwl(0 0.1 12.75u 0.1 12.77u 0)
bin in_src 0 i = 1e-6 * (v(tone2) * sin(2 * pi * 2e6 * time) + v(tone10) * sin(2 * pi * 1e7 * time))
vin_probe in_src in 0
rin_shunt in_src vcm 100k
cin_shunt in_src vcm 1p

xcore vdd 0 in vcm ictl icore nb pb nc pc nr pr eni enb agc_core
xbuffer vdd 0 icore out idet nb pb nc pc nr pr eni enb agc_buffer

* detector input held at its quiescent voltage
vdet idet 0 0.55

* channel filter input
rload out hold 1k
cload out 0 2p
vhold hold 0 {vdd/2}

.options method=gear
.control
set num_threads=1
save vhold#branch vin_probe#branch vdet#branch vref_probe#branch ratio iref in
tran 1n 21.75u 0 4n
let iout = -vhold#branch
let iin = vin_probe#branch
let idet = -vdet#branch
let iref_pin = vref_probe#branch
let ratio = v(ratio)
let viref = v(iref)
let vin = v(in)
set wr_singlescale
set wr_vecnames
wrdata core.txt iout iin idet iref_pin ratio viref vin
.endc
.end
