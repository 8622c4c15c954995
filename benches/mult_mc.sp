Multiplier feedthrough at Iy = 0

vdd vdd 0 {vdd}

* VTOP replica at Io = 1.5 IREF, as in agc_core (bench stand-in)
itop vdd vtop 4.77u
xmr4 vtop vtop rk 0 sg13_lv_nmos w=4u l=0.5u
xmr3 rk rr 0 0 sg13_lv_nmos w=5u l=3u
xmr2 vdd vtop rr 0 sg13_lv_nmos w=5u l=3u
xmr1 rr rr 0 0 sg13_lv_nmos w=5u l=3u

* quad inputs +x, -x, +x, -x with Iy = 0, 1 V = 1 uA
vx x 0 0
gxa 0 ina x 0 1e-6
gxb inb 0 x 0 1e-6
gxc 0 inc x 0 1e-6
gxd ind 0 x 0 1e-6

* outputs held where the summing mirrors' inputs sit
vp vdd outp 0.55
vq vdd outq 0.55

.include $ROOT/cells/agc_mult.spice
xdut vdd 0 vtop ina inb inc ind outp outq agc_mult

.control
set num_threads=1
save vp#branch vq#branch

* slope of the output against Ix between -4 and +4 uA
dc vx -4 4 8
let iout = i(vp) - i(vq)
let feedthrough = 100*(iout[1] - iout[0])/8e-6
echo "feedthrough_pct = $&feedthrough"
.endc
.end
