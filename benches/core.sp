Gain core alone: law, bandwidth, supply, input and headroom

* supplies: the core has its own so that idd_ua is the core's alone
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* bias stand-ins for agc_bias: unit devices as diodes, enable from sources
irn vdd nr 3.18u
xmrn nr nr 0 0 sg13_lv_nmos w=2u l=2u
irp pr 0 3.18u
xmrp pr pr vdd vdd sg13_lv_pmos w=8u l=2u
ibn vdd nb 5u
xmbn nb nb 0 0 sg13_lv_nmos w=2u l=2u
ibp pb 0 5u
xmbp pb pb vdd vdd sg13_lv_pmos w=8u l=2u
icn vdd nc 5u
xmcn nc nc 0 0 sg13_lv_nmos w=0.45u l=2u
icp pc 0 5u
xmcp pc pc vdd vdd sg13_lv_pmos w=0.8u l=2u
veni eni 0 {vdd}
venb enb 0 0

* control current from the integrator's place, 1 V = 1 uA
vctl ctlset 0 4.77
gctl vdd ictl ctlset 0 1e-6

* Norton source: current into IN, shunt of 100 kOhm and 1 pF to VCM
iin 0 inx dc 0 ac 1
vpin inx in 0
rsh inx vcm 100k
csh inx vcm 1p

* stand-in for the buffer: holds ICORE at 0.5 V and takes its current
vcore icore 0 0.5

xdut vddc 0 in vcm ictl icore nb pb nc pc nr pr eni enb agc_core

.control
set num_threads=1
save vcore#branch vpin#branch vddc#branch v(vdd) v(in) v(vcm) v(ictl) v(xdut.vtop) v(xdut.vtops) @n.xdut.xmvp.nsg13_lv_pmos[vdss]
op
let vddv = v(vdd)
set vddval = "$&vddv"
destroy
let io = 4.77
let np = 17
let gains = vector(np)
let ctls = io*(0.8 + 0.1*vector(np))

* gain at 100 kHz across the clamp window
let k = 0
while k < np
  let c = ctls[k]
  alter vctl dc = c
  ac lin 1 100k 100k
  let g = db(vcore#branch)
  let gains[k] = g
  echo "gain_db_$&k = $&g"
  destroy
  let k = k + 1
end

* widest span within 1 dB of a least-squares line in dB
let best = 0
let i = 0
while i < np - 1
  let j = i + 1
  while j < np
    let n = j - i + 1
    let xs = vector(n) + i
    let ys = gains[i,j]
    let sx = mean(xs)
    let sy = mean(ys)
    let slope = mean((xs - sx)*(ys - sy))/mean((xs - sx)*(xs - sx))
    let resid = vecmax(abs(ys - sy - slope*(xs - sx)))
    let span = vecmax(ys) - vecmin(ys)
    if resid <= 1
      if span > best
        let best = span
      end
    end
    let j = j + 1
  end
  let i = i + 1
end
echo "range_db = $&best"

* bandwidth at the top of the window
alter vctl dc = 2.4*io
ac dec 40 100k 1g
let g = db(vcore#branch)
meas ac g0 find g at=100k
let g3 = g0 - 3
meas ac f3 when g=g3 fall=1
let f3db_mhz = f3/1e6
echo "f3db_mhz = $&f3db_mhz"

* input impedance and current into IN at 2 MHz
meas ac zpin find vm(in) at=2e6
meas ac ipin find vm(vpin#branch) at=2e6
let zin_kohm = zpin/ipin/1e3
let iin_db = db(ipin)
echo "zin_kohm = $&zin_kohm"
echo "iin_db = $&iin_db"
destroy

* quiescent voltages and DC at ICORE at x = 0 and x = 2.8
alter vctl dc = io
op
let vcm_v = v(vcm)
let vcm_err_mv = 1000*(v(vcm) - v(in))
let icore_dc_x0_ua = -1e6*vcore#branch
let spare = 1000*(v(xdut.vtops) - v(xdut.vtop) - @n.xdut.xmvp.nsg13_lv_pmos[vdss])
echo "vcm = $&vcm_v"
echo "vcm_err_mv = $&vcm_err_mv"
echo "icore_dc_x0_ua = $&icore_dc_x0_ua"
echo "vtop_spare_mv = $&spare"
destroy
alter vctl dc = 2.4*io
op
let icore_dc_top_ua = -1e6*vcore#branch
echo "icore_dc_top_ua = $&icore_dc_top_ua"
destroy

* large-signal gain against small-signal: 1 uA where the gain gives 5 uA out, 10 uA at x = 0
let kset = 0
let k = 0
while k < np
  if abs(gains[k] - 13.98) < abs(gains[kset] - 13.98)
    let kset = k
  end
  let k = k + 1
end
let c = ctls[kset]
alter vctl dc = c
dc iin -1e-6 1e-6 1e-6
let lg = db((vcore#branch[2] - vcore#branch[0])/2e-6)
let lin_err_1ua_db = lg - gains[kset]
let ictl_1ua_io = c/io
echo "ictl_1ua_io = $&ictl_1ua_io"
echo "lin_err_1ua_db = $&lin_err_1ua_db"
destroy
alter vctl dc = io
dc iin -10e-6 10e-6 10e-6
let lg = db((vcore#branch[2] - vcore#branch[0])/20e-6)
let lin_err_10ua_db = lg - gains[2]
echo "lin_err_10ua_db = $&lin_err_10ua_db"
destroy

* ICTL node voltage at the ends of the clamp window
dc vctl 3.816 11.448 7.632
let vctl_lo_v = v(ictl)[0]
let vctl_hi_v = v(ictl)[1]
echo "vctl_lo_v = $&vctl_lo_v"
echo "vctl_hi_v = $&vctl_hi_v"
destroy

* supply current from a short transient with the source idle
alter vctl dc = io
tran 5n 2u
meas tran iddc avg vddc#branch from=1u to=2u
let idd_ua = -1e6*iddc
echo "idd_ua = $&idd_ua"
destroy

* power-down: enable low, bias lines parked as agc_bias leaves them
alter veni dc = 0
alter venb dc = $vddval
alter irn dc = 0
alter irp dc = 0
alter ibn dc = 0
alter ibp dc = 0
alter icn dc = 0
alter icp dc = 0
alter vctl dc = 0
tran 5n 2u
meas tran iddpd avg vddc#branch from=1u to=2u
let idd_pd_ua = -1e6*iddpd
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
