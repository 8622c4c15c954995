* macro testbench stimulus

* supply
vdd vdd 0 {vdd}

.include $ROOT/benches/reference.inc

* input shunt of the Norton source to VCM, and a probe of the pin current
vin_probe in_src in 0
rin_shunt in_src vcm 100k
cin_shunt in_src vcm 1p

* channel filter input
rload out hold 1k
cload out 0 2p

* macro
xdut vdd 0 en in vcm iref out agc_top
