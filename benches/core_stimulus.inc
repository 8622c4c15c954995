* gain core testbench stimulus, core loaded by the buffer

vdd vdd 0 {vdd}
ven en 0 {vdd}

* reference and bias
.include $ROOT/benches/reference.inc
xbias vdd 0 en iref nb pb nc pc nr pr eni enb agc_bias

* Start the operating point near the running bias, because the self-biased
* generator also has a solution at zero current.
.nodeset v(nb)=0.4 v(pb)={vdd-0.51} v(nc)=0.7 v(pc)=0.32 v(nr)=0.34 v(pr)={vdd-0.45}

* small-signal input with the Norton shunt to VCM
iin in_src 0 dc 0 ac 1
vin_probe in_src in 0
rin_shunt in_src vcm 100k
cin_shunt in_src vcm 1p

* control current in place of the integrator, set from the pin current
ictl 0 ictl dc 4.77u

* core, buffer and the detector that loads IDET
xcore vdd 0 in vcm ictl icore nb pb nc pc nr pr eni enb agc_core
xbuffer vdd 0 icore out idet nb pb nc pc nr pr eni enb agc_buffer
xdetector vdd 0 idet iavg nb pb nc pc nr pr eni enb agc_detector

* integrator input standing in at IAVG
viavg iavg 0 0.45

* channel filter input
rload out hold 1k
cload out 0 2p
vhold hold 0 {vdd/2}

* unit copies of the master and reference lines, drains held at their diodes
vcopy copyrail 0 {vdd}
xnbcopy nbdrain nb 0 0 sg13_lv_nmos w=2u l=2u
enbdrain nbforce 0 nb 0 1
vnbcopy nbforce nbdrain 0
xnrcopy nrdrain nr 0 0 sg13_lv_nmos w=2u l=2u
enrdrain nrforce 0 nr 0 1
vnrcopy nrforce nrdrain 0
