* integrator alone, for the model's fit

vdd vdd 0 {vdd}
vbias biassupply 0 {vdd}
venable enable 0 dc {vdd} pwl(0 0 0.5u 0 0.52u {vdd})
renable enable en 1k
.include $ROOT/benches/reference.inc
xbias biassupply 0 en iref nb pb nc pc nr pr eni enb agc_bias

* detector stand-in, IAVG = IREF times v(level): none to the top clamp, ten
* times down to the bottom clamp, then none back up
vlevel level 0 dc 1 pwl(0 0 2.5u 0 2.52u 10 7u 10 7.02u 0)
bavg 0 iavg i = i(vref_probe) * v(level)

* gain core input stand-in, a diode under an NC cascode as in the core
xcorediode corefoot corein 0 0 sg13_lv_nmos w=1.5u l=2u
xcorecascode corein nc corefoot 0 sg13_lv_nmos w=3u l=0.35u
victl ictl corein 0

* capacitor probe, open except in the error sweep
vprobe probe 0 0.45
rprobe probe xintegrator.hold 1e12

xintegrator vdd 0 iavg ictl nb pb nc pc nr pr eni enb agc_integrator

.options method=gear
.control
set num_threads=1
save victl#branch vref_probe#branch vprobe#branch xintegrator.hold

* balance: IAVG over IREF where ICTL sits at mid-window, capacitor open
dc vlevel 0.9 1.1 0.0005
let ratio = victl#branch / (1.5 * vref_probe#branch)
set wr_singlescale
set wr_vecnames
wrdata balance.txt ratio

* error current into the capacitor against IAVG, capacitor held mid-window
meas dc holdmid find v(xintegrator.hold) when ratio=1.6
meas dc middle when ratio=1.6
let above = middle + 1
let below = middle - 1
let supply = @vdd[dc]
set middle = "$&middle"
set above = "$&above"
set below = "$&below"
set supply = "$&supply"
alter vprobe dc = $&holdmid
alter rprobe = 1
dc vlevel 0 12 0.25
let error = vprobe#branch / vref_probe#branch
wrdata error.txt error
alter rprobe = 1e12

* clamps and rates in time
tran 5n 13u 0 5n
let ratio = victl#branch / (1.5 * vref_probe#branch)
let iref_pin = vref_probe#branch
wrdata integrator.txt ratio iref_pin

* error reversal inside the window: from the balance at 1.6 Io, one IREF of
* error down for 1 us, then one IREF up
compose levels values 0 ($middle) 0.5e-6 ($middle) 0.52e-6 ($above) 1.5e-6 ($above) 1.52e-6 ($below) 3.5e-6 ($below)
compose enabled values 0 $supply 3.5e-6 $supply
alter @vlevel[pwl] = levels
alter @venable[pwl] = enabled
tran 5n 3.5u 0 5n
let ratio = victl#branch / (1.5 * vref_probe#branch)
wrdata reversal.txt ratio
.endc
.end
