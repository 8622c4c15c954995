* agc_integrator testbench

* supplies, the bias generator on a source of its own
vdd vdd 0 {vdd}
vbias biassupply 0 {vdd}
venable enable 0 dc {vdd} pwl(0 0 2u 0 2.02u {vdd} 30u {vdd} 30.02u 0)
renable enable en 1k

* reference current, Norton source fed from its own rail
vrail rail 0 {vdd}
iref rail irefsource 3.18u
rref irefsource 0 1meg
vpin irefsource iref 0

* bias lines
xbias biassupply 0 en iref nb pb nc pc nr pr eni enb agc_bias

* detector stand-in: IAVG = IREF*(1 + v(error))
verror error 0 dc 0 pwl(0 0 8u 0 8.01u 1 20u 1 20.01u -1)
bavg 0 iavg i = i(vpin)*(1 + v(error))

* gain core input stand-in
xcore ictlsink ictlsink 0 0 sg13_lv_nmos w=2u l=1u
victl ictl ictlsink 0

xintegrator vdd 0 iavg ictl nb pb nc pc nr pr eni enb agc_integrator

.control
set num_threads=1
option method=gear reltol=1e-4

* current sources and pair devices checked for saturation
set nsources = ( xload xloadcopy xsumtop xsumcopytop xsumcascode xerrorsink xreferencesink xrefcopy )
set psources = ( xtail xpairhold xpairref xoffset xoffsetpedestal xpedestal xcopy xfloor xerrorsource xreffeed )

* sweep the error across the clamp window
save v(xintegrator.hold) v(xintegrator.common) i(victl) i(vpin) i(vdd) v(iavg) v(ictl) v(error)
foreach device $nsources
  save @n.xintegrator.{$device}.nsg13_lv_nmos[vds] @n.xintegrator.{$device}.nsg13_lv_nmos[vdss]
end
foreach device $psources
  save @n.xintegrator.{$device}.nsg13_lv_pmos[vds] @n.xintegrator.{$device}.nsg13_lv_pmos[vdss]
end
dc verror -0.06 0.06 0.0001

let io = 1.5*i(vpin)
let ratio = i(victl)/io
let vcap = v(xintegrator.hold) - v(xintegrator.common)
let gm = deriv(i(victl))/deriv(vcap)
let low = vecmin(ratio)
let high = vecmax(ratio)
let iref_ua = i(vpin)[0]*1e6
echo "iref_ua = $&iref_ua"
echo "clamp_low_io = $&low"
echo "clamp_high_io = $&high"

* gm at x = -0.3, 0, 1.2, 2.4 and 2.7
foreach level 0.85 1.0 1.6 2.2 2.35
  let gmpoint = -1
  meas dc gmpoint find gm when ratio=$level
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
let idd_ua = -i(vdd)[0]*1e6
echo "idd_ua = $&idd_ua"
meas dc iavgnode find v(iavg) when ratio=1.6
meas dc ictlnode find v(ictl) when ratio=1.6
echo "iavg_v = $&iavgnode"
echo "ictl_v = $&ictlnode"
meas dc iddmid find i(vdd) when ratio=1.6
meas dc balance find v(error) when ratio=1.6
let balance_pct = balance*100
echo "balance_pct = $&balance_pct"
let idd_mid_ua = -iddmid*1e6
echo "idd_mid_ua = $&idd_mid_ua"

* power-down, preset and integration in time
tran 5n 40u
let io = 1.5*i(vpin)
let ratio = i(victl)/io
meas tran early find ratio at=2.5u
meas tran preset find ratio at=7.5u
echo "preset_ictl_io = $&preset"
let fall1 = -1
let fall2 = -1
meas tran fall1 when ratio=2.0 fall=1 td=8u
meas tran fall2 when ratio=1.2 fall=1 td=8u
if fall1 > 8e-6
  if fall2 > fall1
    let wi_mrads = 0.8*1.5/(fall2 - fall1)/1e6
    echo "wi_mrads = $&wi_mrads"
  end
end
let rise1 = -1
let rise2 = -1
meas tran rise1 when ratio=1.2 rise=1 td=20u
meas tran rise2 when ratio=2.0 rise=1 td=20u
if rise1 > 20e-6
  if rise2 > rise1
    let wi_rise_mrads = 0.8*1.5/(rise2 - rise1)/1e6
    echo "wi_rise_mrads = $&wi_rise_mrads"
  end
end
meas tran pdidd avg i(vdd) from=38u to=40u
let pd_idd_ua = -pdidd*1e6
echo "pd_idd_ua = $&pd_idd_ua"
.endc
.end
