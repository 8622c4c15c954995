settled amplitude of the macro
* The macro is wired here from its blocks, as in cells/agc_top.spice, so that a
* probe can sit in IDET between the buffer and the detector. Keep the two alike.

* supply ramp from zero before the enable, as at power-on. With the supply
* held at its full value from the start, ngspice found no operating point of
* the powered-down loop at ss, -20 C, 1.08 V with best-case passives; with the
* supply at 0 V its transient fallback finds one there.
vdd vdd 0 pwl(0 0 0.1u {vdd})

.include $ROOT/benches/reference.inc

* input shunt of the Norton source to VCM, and a probe of the pin current
vin_probe in_src in 0
rin_shunt in_src vcm 100k
cin_shunt in_src vcm 1p

* channel filter input
rload out hold 1k
cload out 0 2p

* macro blocks, with the IDET probe
xbias vdd 0 en iref nb pb nc pc nr pr eni enb agc_bias
xcore vdd 0 in vcm ictl icore nb pb nc pc nr pr eni enb agc_core
xbuffer vdd 0 icore out idet_buffer nb pb nc pc nr pr eni enb agc_buffer
videt_probe idet_buffer idet 0
xdetector vdd 0 idet iavg nb pb nc pc nr pr eni enb agc_detector
xintegrator vdd 0 iavg ictl nb pb nc pc nr pr eni enb agc_integrator

* wire loads between blocks, as in agc_top
xw_icore icore 0 cparasitic c=20f
xw_idet idet 0 cparasitic c=20f
xw_iavg iavg 0 cparasitic c=20f
xw_ictl ictl 0 cparasitic c=20f
xw_nb nb 0 cparasitic c=40f
xw_pb pb 0 cparasitic c=40f
xw_nc nc 0 cparasitic c=40f
xw_pc pc 0 cparasitic c=40f
xw_nr nr 0 cparasitic c=40f
xw_pr pr 0 cparasitic c=40f
xw_eni eni 0 cparasitic c=40f
xw_enb enb 0 cparasitic c=40f

* enable after 0.2 us, 20 ns edge behind 1 kohm
ven en_drive 0 pwl(0 0 0.2u 0 0.22u {vdd})
ren en_drive en 1k

* input tone from IN to VSS
iin in_src 0 sin(0 {iin_pk} 2meg)

* OUT held at vdd/2 (rising with the supply), then 0.4 V, then vdd - 0.4 V
vhold hold 0 pwl(0 0 0.1u {vdd/2} 14u {vdd/2} 14.1u 0.4 18u 0.4 18.1u {vdd-0.4})

.options method=gear
.control
set num_threads=1
save vdd#branch vhold#branch vin_probe#branch videt_probe#branch vcm
tran 5n 22u 0 5n
let iout = -vhold#branch
let idd = -vdd#branch
let iin = vin_probe#branch
let idet = videt_probe#branch
let vcm = v(vcm)
set wr_singlescale
set wr_vecnames
wrdata amplitude.txt iout vcm idd iin idet
.endc
.end
