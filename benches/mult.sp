Multiplier gain and linear range

vdd vdd 0 {vdd}

* VTOP replica at Io = 1.5 IREF, as in agc_core (bench stand-in)
itop vdd vtop 4.77u
xmr4 vtop vtop rk 0 sg13_lv_nmos w=4u l=0.5u
xmr3 rk rr 0 0 sg13_lv_nmos w=5u l=3u
xmr2 vdd vtop rr 0 sg13_lv_nmos w=5u l=3u
xmr1 rr rr 0 0 sg13_lv_nmos w=5u l=3u

* quad inputs +(x+y), -(x+y), +(x-y), -(x-y), 1 V = 1 uA
vx x 0 0
vy y 0 0
gxa 0 ina x 0 1e-6
gxb inb 0 x 0 1e-6
gxc 0 inc x 0 1e-6
gxd ind 0 x 0 1e-6
gya 0 ina y 0 1e-6
gyb inb 0 y 0 1e-6
gyc inc 0 y 0 1e-6
gyd 0 ind y 0 1e-6

* outputs held where the summing mirrors' inputs sit
vp vdd outp 0.55
vq vdd outq 0.55

.include $ROOT/cells/agc_mult.spice
xdut vdd 0 vtop ina inb inc ind outp outq agc_mult

.control
set num_threads=1
save vp#branch vq#branch v(x)
let io = 4.77

* sweep Ix from -8 to 8 uA at four values of Iy
set names = ( y12 y24 y48 y67 )
set iys = ( 1.2 2.4 4.8 6.7 )
let n = 1
while n <= 4
  set name = $names[$&n]
  set iy = $iys[$&n]
  alter vy dc = $iy
  dc vx -8 8 0.5
  let iout = 1e6*(i(vp) - i(vq))
  let ideal = v(x)*$iy/(2*io)
  let slope = (iout[17] - iout[15])/1
  let gain_err = 100*(slope/($iy/(2*io)) - 1)
  let err = 100*(iout/(slope*v(x) + 1e-12) - 1)
  let full = 100*(iout[32]/ideal[32] - 1)

* widest |Ix| + Iy over which the output stays within 3 % of its slope
  let k = 16
  while k < 32
    let e = abs(err[k + 1])
    if e > 3
      break
    end
    let k = k + 1
  end
  let reach = (v(x)[k] + $iy)/io
  echo "gain_err_pct_$name = $&gain_err"
  echo "full_scale_err_pct_$name = $&full"
  echo "linear_range_io_$name = $&reach"
  destroy all
  let n = n + 1
end
.endc
.end
