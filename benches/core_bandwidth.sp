bandwidth of the gain core alone at maximum gain
* The core is the one drawn block, so this bench feeds it from ideal stand-ins
* for the bias generator and holds its output node in place of the buffer.
* The stand-in currents are the bias generator's at tt, 1.2 V, 27 C (core
* stimulus with the bench reference): 3.2 uA on the reference lines, 5.04 uA
* on the master lines, and ICORE at the buffer's input voltage of 0.55 V.
* They stay fixed over corners and temperature, so this row judges the core's
* own poles; the loaded core over the bias generator's drift is the macro's row.

vdd vdd 0 {vdd}

* reference lines (NR, PR) and master lines (NB, PB) as unit diodes
irn vdd nr 3.2u
xmrn nr nr 0 0 sg13_lv_nmos w=2u l=2u
irp pr 0 3.2u
xmrp pr pr vdd vdd sg13_lv_pmos w=8u l=2u
ibn vdd nb 5.04u
xmbn nb nb 0 0 sg13_lv_nmos w=2u l=2u
ibp pb 0 5.04u
xmbp pb pb vdd vdd sg13_lv_pmos w=8u l=2u
* cascode gates: narrow diodes put NC near 0.71 V and PC near VDD - 0.87 V
icn vdd nc 5u
xmcn nc nc 0 0 sg13_lv_nmos w=0.45u l=2u
icp pc 0 5u
xmcp pc pc vdd vdd sg13_lv_pmos w=0.8u l=2u
veni eni 0 {vdd}
venb enb 0 0

* unit copies of the master and reference lines for the operating-point check
vcopy copyrail 0 {vdd}
xnbcopy nbdrain nb 0 0 sg13_lv_nmos w=2u l=2u
enbdrain nbforce 0 nb 0 1
vnbcopy nbforce nbdrain 0
xnrcopy nrdrain nr 0 0 sg13_lv_nmos w=2u l=2u
enrdrain nrforce 0 nr 0 1
vnrcopy nrforce nrdrain 0

* small-signal input with the Norton shunt to VCM
iin in_src 0 dc 0 ac 1
vin_probe in_src in 0
rin_shunt in_src vcm 100k
cin_shunt in_src vcm 1p

* control current at the top of the window: 2.4 Io, Io = 1.5 x 3.2 uA
ictl 0 ictl dc 11.52u

* the buffer's input held at its voltage; its current is the output
vhold icore 0 0.55

xcore vdd 0 in vcm ictl icore nb pb nc pc nr pr eni enb agc_core

.include $ROOT/benches/op_check.inc

.control
set num_threads=1
op
ac dec 40 1meg 1g
let gain_db = db(vhold#branch)
set wr_singlescale
set wr_vecnames
wrdata bandwidth.txt gain_db
.endc
.end
