* agc_integrator testbench

* supplies, the bias generator on a source of its own
vdd vdd 0 {vdd}
vbias biassupply 0 {vdd}
venable enable 0 dc {vdd} pwl(0 0 2u 0 2.02u {vdd})
renable enable en 1k

.include $ROOT/benches/reference.inc

* bias lines
xbias biassupply 0 en iref nb pb nc pc nr pr eni enb agc_bias

* detector stand-in, IAVG = IREF times v(level)
vlevel level 0 dc 1 pwl(0 1 3u 1 3.01u 2 7u 2 7.01u 10 10u 10 10.01u 0.5
+ 11u 0.5 11.01u 0 21u 0 21.01u 3)
bavg 0 iavg i = i(vref_probe)*v(level)

* gain core input stand-in, a diode under an NC cascode as in the core
xcorediode corefoot corein 0 0 sg13_lv_nmos w=1.5u l=2u
xcorecascode corein nc corefoot 0 sg13_lv_nmos w=3u l=0.35u
victl ictl corein 0

* capacitor probe, open except in the error-current sweep
vprobe probe 0 0.45
rprobe probe xintegrator.hold 1e12

xintegrator vdd 0 iavg ictl nb pb nc pc nr pr eni enb agc_integrator

.control
set num_threads=1
option method=gear reltol=1e-4

* current sources and pair devices checked for saturation; limiters,
* thresholds and catches run in triode inside the window by design
set nsources = ( xavgcopy xavgcascode xrefsink xlocalfeed xlocalcascode xcommon xcommonsink xloadcopy xturncopytop xturncascode xhighcopytop xhighcascode )
set psources = ( xtail xpairhold xpairref xoffset xpedestal xcopy xfloor xfloorcascode xavgsource xreffeed xreferencesource )

* sweep IAVG across the clamp window
save v(xintegrator.hold) v(xintegrator.common) i(victl) i(vref_probe) i(vdd) i(vprobe) v(iavg) v(ictl) v(level)
save @n.xintegrator.xlowcatch.nsg13_lv_nmos[ids] @n.xintegrator.xhighcatch.nsg13_lv_pmos[ids]
foreach device $nsources
  save @n.xintegrator.{$device}.nsg13_lv_nmos[vds] @n.xintegrator.{$device}.nsg13_lv_nmos[vdss]
end
foreach device $psources
  save @n.xintegrator.{$device}.nsg13_lv_pmos[vds] @n.xintegrator.{$device}.nsg13_lv_pmos[vdss]
end
dc vlevel 0.85 1.15 0.0001

let io = 1.5*i(vref_probe)
let ratio = i(victl)/io
let vcap = v(xintegrator.hold) - v(xintegrator.common)
let gm = abs(deriv(i(victl)))/(abs(deriv(vcap)) + 1e-12)
let low = vecmin(ratio)
let high = vecmax(ratio)
let iref_ua = i(vref_probe)[0]*1e6
echo "iref_ua = $&iref_ua"
echo "clamp_low_io = $&low"
echo "clamp_high_io = $&high"

* gm at x = -0.3, 0, 1.2, 2.4 and 2.7
foreach level 0.85 1.0 1.6 2.2 2.35
  let gmpoint = -1
  let reached = ($level gt low)*($level lt high)
  if reached
    meas dc gmpoint find gm when ratio=$level
  end
  if gmpoint > 0
    let gm_us = gmpoint*1e6
    echo "at ICTL/Io = $level:"
    echo "gm_us = $&gm_us"
  end
end

* spread and saturation margins inside the window, x from -0.3 to 2.7,
* and at least 0.02 Io inside the clamps
let inside = (ratio gt 0.85)*(ratio lt 2.35)*(ratio gt low + 0.02)*(ratio lt high - 0.02)
if mean(inside)*length(inside) > 10
  let gmmean = mean(gm*inside)/mean(inside)
  let gm_mean_us = gmmean*1e6
  let gm_spread_pct = 100*vecmax(abs(gm - gmmean)*inside)/gmmean
  echo "gm_mean_us = $&gm_mean_us"
  echo "gm_spread_pct = $&gm_spread_pct"
  let margin = 1
  set worst = none
  foreach device $nsources
    let spare = vecmin((@n.xintegrator.{$device}.nsg13_lv_nmos[vds] - @n.xintegrator.{$device}.nsg13_lv_nmos[vdss])*inside + (1 - inside))
    echo "$device margin $&spare V"
    if spare lt margin
      let margin = spare
      set worst = $device
    end
  end
  foreach device $psources
    let spare = vecmin((@n.xintegrator.{$device}.nsg13_lv_pmos[vds] - @n.xintegrator.{$device}.nsg13_lv_pmos[vdss])*inside + (1 - inside))
    echo "$device margin $&spare V"
    if spare lt margin
      let margin = spare
      set worst = $device
    end
  end
  let margin_mv = margin*1e3
  echo "lowest saturation margin in $worst"
  echo "margin_mv = $&margin_mv"
end

* supply current at the top clamp and mid-window
let idd_top_ua = -i(vdd)[0]*1e6
echo "idd_top_ua = $&idd_top_ua"
meas dc iddmid find i(vdd) when ratio=1.6
let idd_mid_ua = -iddmid*1e6
echo "idd_mid_ua = $&idd_mid_ua"
meas dc iavgnode find v(iavg) when ratio=1.6
meas dc ictlnode find v(ictl) when ratio=1.6
echo "iavg_v = $&iavgnode"
echo "ictl_v = $&ictlnode"
meas dc balance find v(level) when ratio=1.6
let balance_pct = (balance - 1)*100
echo "balance_pct = $&balance_pct"

* capacitor voltage at the window's ends, 1 % of the span inside each clamp
let span = high - low
let bottomratio = low + 0.01*span
let topratio = high - 0.01*span
meas dc window_bottom_v find vcap when ratio=$&bottomratio
meas dc window_top_v find vcap when ratio=$&topratio
let window_mv = abs(window_bottom_v - window_top_v)*1e3
echo "window_mv = $&window_mv"
set bottomend = $&window_bottom_v
set topend = $&window_top_v
set windowspan = $&window_mv

* clamp leakage into the capacitor at the settled points x = 0 and 2.4
let irefeighth = i(vref_probe)[0]/8
let lowcatch = @n.xintegrator.xlowcatch.nsg13_lv_nmos[ids]
let highcatch = @n.xintegrator.xhighcatch.nsg13_lv_pmos[ids]
meas dc lowleak find lowcatch when ratio=1.0
meas dc highleak find highcatch when ratio=2.2
let leak_low_pct = 100*abs(lowleak)/irefeighth
let leak_high_pct = 100*abs(highleak)/irefeighth
echo "leak_low_pct = $&leak_low_pct"
echo "leak_high_pct = $&leak_high_pct"

* error current against IAVG, capacitor held at its mid-window voltage
meas dc holdmid find v(xintegrator.hold) when ratio=1.6
alter vprobe dc = $&holdmid
alter rprobe = 1
dc vlevel 0 10 0.05
let eighth = i(vref_probe)/8
let ierr = i(vprobe)
meas dc err0 find ierr at=0
meas dc err3 find ierr at=3
meas dc err10 find ierr at=10
meas dc iref3 find eighth at=3
meas dc iref10 find eighth at=10
let err_zero_iref8 = err0/eighth[0]
let err_3iref_pct = 100*(err3/(2*iref3) - 1)
let err_10iref_iref8 = err10/iref10
echo "err_zero_iref8 = $&err_zero_iref8"
echo "err_3iref_pct = $&err_3iref_pct"
echo "err_10iref_iref8 = $&err_10iref_iref8"
foreach level 1 3 10
  meas dc node find v(iavg) at=$level
  echo "at IAVG = $level IREF:"
  echo "iavg_node_v = $&node"
end
alter rprobe = 1e12

* power-down, preset, integration and recovery from both clamps in time
tran 5n 24u 0 5n
let io = 1.5*i(vref_probe)
let ratio = i(victl)/io
let vcap = v(xintegrator.hold) - v(xintegrator.common)
meas tran pdidd avg i(vdd) from=1.5u to=1.95u
let pd_idd_ua = -pdidd*1e6
echo "pd_idd_ua = $&pd_idd_ua"
meas tran preset find ratio at=2.9u
echo "preset_ictl_io = $&preset"

* omega_i from the linear fall and rise at an error of one IREF
let fall1 = -1
let fall2 = -1
meas tran fall1 when ratio=2.0 fall=1 td=3u
meas tran fall2 when ratio=1.2 fall=1 td=3u
if fall1 > 3e-6
  if fall2 > fall1
    let wi_mrads = 0.8*1.5/(fall2 - fall1)/1e6
    echo "wi_mrads = $&wi_mrads"
  end
end
let rise1 = -1
let rise2 = -1
meas tran rise1 when ratio=1.2 rise=1 td=11u
meas tran rise2 when ratio=2.0 rise=1 td=11u
if rise1 > 11e-6
  if rise2 > rise1
    let wi_rise_mrads = 0.8*1.5/(rise2 - rise1)/1e6
    echo "wi_rise_mrads = $&wi_rise_mrads"
  end
end

* bottom clamp: 10 IREF for 3 us, then IREF/2
meas tran lowclamp find ratio at=9.95u
meas tran hold_min_v min vcap from=7u to=10.5u
meas tran hold_max_v max vcap from=7u to=10.5u
let beyond_low_mv = (hold_max_v - $bottomend)*1e3
let beyond_low_pct = 100*beyond_low_mv/$windowspan
echo "beyond_low_mv = $&beyond_low_mv"
echo "beyond_low_pct = $&beyond_low_pct"
let leave = 1.02*lowclamp
let tleave = -1
meas tran tleave when ratio=$&leave rise=1 td=10u
if tleave > 10e-6
  let recover_low_us = (tleave - 10e-6)*1e6
  echo "recover_low_us = $&recover_low_us"
end

* top clamp: IAVG = 0 for 10 us, then 3 IREF
meas tran highclamp find ratio at=20.95u
meas tran hold_min_v min vcap from=11u to=21.5u
meas tran hold_max_v max vcap from=11u to=21.5u
let beyond_high_mv = ($topend - hold_min_v)*1e3
let beyond_high_pct = 100*beyond_high_mv/$windowspan
echo "beyond_high_mv = $&beyond_high_mv"
echo "beyond_high_pct = $&beyond_high_pct"
let leave = 0.98*highclamp
let tleave = -1
meas tran tleave when ratio=$&leave fall=1 td=21u
if tleave > 21e-6
  let recover_high_us = (tleave - 21e-6)*1e6
  echo "recover_high_us = $&recover_high_us"
end
.endc
.end
