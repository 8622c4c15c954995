gain law of the core
.include $ROOT/benches/core_stimulus.inc
.include $ROOT/benches/core_nodesets.inc
.include $ROOT/benches/op_check.inc

* copy of the core's VTOP source outside the core, with its terminals held
* at the core's nodes, for its saturation voltage
evtops vtops_copy 0 xcore.vtops 0 1
evtop vtop_copy 0 xcore.vtop 0 1
xvtopsource vtop_copy pr vtops_copy vdd sg13_lv_pmos w=12u l=2.15u ng=6

.control
set num_threads=1
* take Io as 1.5 times the current that reaches the IREF pin
op
let io_value = 1.5 * vref_probe#branch
* spare of the VTOP replica: its source's VDS beyond saturation
let vtop_spare_mv = 1000 * (v(xcore.vtops) - v(xcore.vtop) - @n.xvtopsource.nsg13_lv_pmos[vdss])
echo "vtop_spare_mv = $&vtop_spare_mv"
set opplot = $curplot
setplot const
let io = {$opplot}.io_value
echo "ictl gain_db io" > law.txt
foreach ratio 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5 1.55 1.6 1.65 1.7 1.75 1.8 1.85 1.9 1.95 2.0 2.05 2.1 2.15 2.2 2.25 2.3 2.35 2.4 2.5 2.6 2.7 2.8
  alter ictl dc = io * $ratio
  ac lin 1 2meg 2meg
  let gain_db = db(vhold#branch)
  let ictl_value = io * $ratio
  echo "$&ictl_value $&gain_db $&io" >> law.txt
end
.endc
.end
