* detector alone, for the model's fit

* bias generator on a supply of its own, enabled after 0.2 us
vbias biassup 0 {vdd}
venable enable 0 pwl(0 0 0.2u 0 0.22u {vdd})
renable enable en 1k
.include $ROOT/benches/reference.inc
xbias biassup 0 en iref nb pb nc pc nr pr eni enb agc_bias

vdd vdd 0 {vdd}
xdut vdd 0 idet iavg nb pb nc pc nr pr eni enb agc_detector

* 2 MHz Norton tone at the target of 5 uA, then 15 uA, then unipolar steps
* of 1 and 3 times the target mean for the pole
* The tone runs 5.5 us, because at ss, -20 C the detector wakes about 2.7 us
* after EN and its gain is read over the last 0.5 us of the tone.
vamplitude amplitude 0 pwl(0 5u 5.5u 5u 5.52u 15u 7u 15u 7.02u 0)
btone 0 idet i = v(amplitude) * sin(2 * pi * 2e6 * time)
vlevel level 0 pwl(0 0 7u 0 7.02u 3.18u 8.5u 3.18u 8.52u 9.55u)
bstep idet 0 i = v(level)
rnorton idet quiet 5meg
cnorton idet 0 0.1p
vquiet quiet 0 0.55

* integrator input stand-in, an NMOS diode like its eight input fingers
vmavg iavg avgload 0
xavgload avgload avgload 0 0 sg13_lv_nmos w=4u l=8u ng=8

.options method=gear
.control
set num_threads=1
save vmavg#branch
tran 1n 10u 0 2n
let iavg = vmavg#branch
set wr_singlescale
set wr_vecnames
wrdata detector.txt iavg
.endc
.end
