agc_detector block testbench

* bias generator on a supply of its own, reference as in the macro benches
vbias biassup 0 {vdd}
ven en 0 {vdd}
.include $ROOT/benches/reference.inc
xbias biassup 0 en iref nb pb nc pc nr pr eni enb agc_bias
.nodeset v(nb)=0.4 v(pb)={vdd-0.51} v(nc)=0.7 v(pc)=0.32 v(nr)=0.34 v(pr)={vdd-0.45}

* detector on its own supply
vdd vdd 0 {vdd}
xdut vdd 0 idet iavg nb pb nc pc nr pr eni enb agc_detector

* buffer output: 2 MHz Norton tone, 1.6 uA peak, then 5 uA (the target),
* 15 uA and 50 uA, with 5 Mohm and 0.1 pF to the node's quiescent level
.param tone = 1 dcstep = 0
vamp amp 0 pwl(0 1.6u 4u 1.6u 4.02u 5u 8u 5u 8.02u 15u 12u 15u 12.02u 50u)
bidet 0 idet i = {tone}*v(amp)*sin(2*pi*2e6*time)

* unipolar steps for the pole, 1/3, 1 and 3 times the target mean
vlevel level 0 pwl(0 1.06u 2u 1.06u 2.02u 3.18u 5u 3.18u 5.02u 9.55u)
bdc idet 0 i = {dcstep}*v(level)
rnorton idet quiet 5meg
cnorton idet 0 0.1p
vquiet quiet 0 0.55

* integrator input stand-in, an NMOS diode like its eight input fingers
vmavg iavg avgload 0
xavgload avgload avgload 0 0 sg13_lv_nmos w=4u l=8u ng=8

.options method=gear
.control
set num_threads=1
save idet iavg vdd#branch vmavg#branch

* operating point with no signal
op
let idd_idle_ua = -vdd#branch*1e6
let iavg_idle_ua = vmavg#branch*1e6
let idet_v = v(idet)
echo "idd_idle_ua = $&idd_idle_ua"
echo "iavg_idle_ua = $&iavg_idle_ua"
echo "idet_idle_v = $&idet_v"

* tone steps, 0.32, 1, 3 and 10 times the target
tran 1n 16u 0 2n
linearize vmavg#branch vdd#branch idet
meas tran avg03 avg vmavg#branch from=3u to=4u
meas tran avg1 avg vmavg#branch from=7u to=8u
meas tran avg3 avg vmavg#branch from=11u to=12u
meas tran avg10 avg vmavg#branch from=15u to=16u
meas tran idd_avg avg vdd#branch from=7u to=8u
meas tran ripple_max max vmavg#branch from=7u to=8u
meas tran ripple_min min vmavg#branch from=7u to=8u
meas tran idet_max max idet from=7u to=8u
meas tran idet_min min idet from=7u to=8u
meas tran idet3_max max idet from=11u to=12u
meas tran idet3_min min idet from=11u to=12u
let ideal1 = 2/pi*5e-6
let gain_0p3x = avg03/(0.32*ideal1)
let gain_1x = avg1/ideal1
let gain_3x = avg3/(3*ideal1)
let gain_10x = avg10/(10*ideal1)
let linearity_3x_pct = 100*(gain_3x/gain_1x - 1)
let idd_ua = -idd_avg*1e6
let ripple_pct = 100*(ripple_max - ripple_min)/avg1
echo "gain_0p3x = $&gain_0p3x"
echo "gain_1x = $&gain_1x"
echo "gain_3x = $&gain_3x"
echo "gain_10x = $&gain_10x"
echo "linearity_3x_pct = $&linearity_3x_pct"
echo "ripple_pct = $&ripple_pct"
echo "idd_ua = $&idd_ua"
echo "idet_min_v = $&idet_min"
echo "idet_max_v = $&idet_max"
echo "idet3_min_v = $&idet3_min"
echo "idet3_max_v = $&idet3_max"

* 4 MHz ripple at the target, and the loop's gain ripple that it causes: the
* integrator runs at 0.65 Mrad/s on an error scaled by 2/Io, Io = 1.5 IREF
let tw = time[7000,7999]
let y = vmavg#branch[7000,7999]
let c4 = 2*mean(y*cos(2*pi*4e6*tw))
let s4 = 2*mean(y*sin(2*pi*4e6*tw))
let ripple_4mhz_ua = 1e6*sqrt(c4^2 + s4^2)
let loop_gain_ripple_db = 8.686*2*0.65e6*sqrt(c4^2 + s4^2)/(1.5*3.18e-6*2*pi*4e6)
echo "ripple_4mhz_ua = $&ripple_4mhz_ua"
echo "loop_gain_ripple_db = $&loop_gain_ripple_db"

* pole from the time constant of unipolar steps
alterparam tone = 0
alterparam dcstep = 1
reset
tran 1n 8u 0 2n
meas tran lev0 avg vmavg#branch from=1.5u to=2u
meas tran lev1 avg vmavg#branch from=4.5u to=5u
meas tran lev3 avg vmavg#branch from=7.5u to=8u
let cross1 = lev0 + 0.632*(lev1 - lev0)
let cross3 = lev1 + 0.632*(lev3 - lev1)
meas tran t63_1x when vmavg#branch=cross1 rise=1 from=2u
meas tran t63_3x when vmavg#branch=cross3 rise=1 from=5u
let pole_mrads = 1/(t63_1x - 2.01e-6)/1e6
let pole_3x_mrads = 1/(t63_3x - 5.01e-6)/1e6
let pole_linearity_3x_pct = 100*(pole_3x_mrads/pole_mrads - 1)
let dc_gain_1x = lev1/3.18e-6
echo "pole_mrads = $&pole_mrads"
echo "pole_3x_mrads = $&pole_3x_mrads"
echo "pole_linearity_3x_pct = $&pole_linearity_3x_pct"
echo "dc_gain_1x = $&dc_gain_1x"

* power-down: enable low
alterparam dcstep = 0
reset
alter @ven[dc] = 0
op
let idd_pd_ua = -vdd#branch*1e6
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
