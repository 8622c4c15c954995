* agc_bias testbench

* supply and enable
vdd vdd 0 {vdd}
venable enable 0 pwl(0 0 1u 0 1.02u {vdd} 25u {vdd} 25.02u 0)
renable enable en 1k

.include $ROOT/benches/reference.inc

xbias vdd 0 en iref nb pb nc pc nr pr eni enb agc_bias

* gate load of the other blocks, estimated
cnb nb 0 2p
cpb pb 0 2p
cnr nr 0 2p
cpr pr 0 2p
cnc nc 0 0.5p
cpc pc 0 0.5p
ceni eni 0 0.2p
cenb enb 0 0.2p

* unit copies, drains held at the diode voltages, on a rail of their own
vcopy copyrail 0 {vdd}
xnbcopy nbdrain nb 0 0 sg13_lv_nmos w=2u l=2u
enbdrain nbforce 0 nb 0 1
vnbcopy nbforce nbdrain 0
xpbcopy pbdrain pb copyrail copyrail sg13_lv_pmos w=8u l=2u
epbdrain pbforce 0 pb 0 1
vpbcopy pbdrain pbforce 0
xnrcopy nrdrain nr 0 0 sg13_lv_nmos w=2u l=2u
enrdrain nrforce 0 nr 0 1
vnrcopy nrforce nrdrain 0
xprcopy prdrain pr copyrail copyrail sg13_lv_pmos w=8u l=2u
eprdrain prforce 0 pr 0 1
vprcopy prdrain prforce 0

* unit-density cascode mirrors on NC and PC
xncmirror ncmid nb 0 0 sg13_lv_nmos w=2u l=2u
xnccascode copyrail nc ncmid 0 sg13_lv_nmos w=2u l=2u
xpcmirror pcmid pb copyrail copyrail sg13_lv_pmos w=8u l=2u
xpccascode 0 pc pcmid copyrail sg13_lv_pmos w=8u l=2u

.control
set num_threads=1
option method=gear reltol=1e-4
save vref_probe#branch v(nb) v(pb) v(nc) v(pc) v(nr) v(pr) v(iref) v(eni) v(enb) v(ncmid) v(pcmid) v(copyrail)
+ i(vdd) i(vnbcopy) i(vpbcopy) i(vnrcopy) i(vprcopy)
+ @n.xbias.xdiode.nsg13_lv_nmos[ids] @n.xncmirror.nsg13_lv_nmos[vdss] @n.xpcmirror.nsg13_lv_pmos[vdss]
tran 5n 45u

* enabled, settled
meas tran ib find @n.xbias.xdiode.nsg13_lv_nmos[ids] at=20u
meas tran inb find i(vnbcopy) at=20u
meas tran ipb find i(vpbcopy) at=20u
meas tran inr find i(vnrcopy) at=20u
meas tran ipr find i(vprcopy) at=20u
meas tran vnb find v(nb) at=20u
meas tran vpb find v(pb) at=20u
meas tran vnc find v(nc) at=20u
meas tran vpc find v(pc) at=20u
meas tran vnr find v(nr) at=20u
meas tran vpr find v(pr) at=20u
meas tran viref find v(iref) at=20u
meas tran iref_pin find vref_probe#branch at=20u
meas tran vncmid find v(ncmid) at=20u
meas tran vpcmid find v(pcmid) at=20u
meas tran vdssn find @n.xncmirror.nsg13_lv_nmos[vdss] at=20u
meas tran vdssp find @n.xpcmirror.nsg13_lv_pmos[vdss] at=20u
meas tran vrail find v(copyrail) at=20u
meas tran idd avg i(vdd) from=18u to=20u

* power-down, reference still flowing
meas tran pdidd avg i(vdd) from=43u to=45u
meas tran pdiref find v(iref) at=45u
meas tran pdnb find v(nb) at=45u
meas tran pdpb find v(pb) at=45u
meas tran pdnc find v(nc) at=45u
meas tran pdpc find v(pc) at=45u
meas tran pdnr find v(nr) at=45u
meas tran pdpr find v(pr) at=45u

let ib_ua = ib*1e6
let nb_copy_ua = inb*1e6
let pb_copy_ua = ipb*1e6
let iref_pin_ua = iref_pin*1e6
let nr_copy_ua = inr*1e6
let pr_copy_ua = ipr*1e6
let nc_margin_mv = (vncmid - vdssn)*1e3
let pc_margin_mv = (vrail - vpcmid - vdssp)*1e3
let idd_ua = -idd*1e6
let pd_idd_ua = -pdidd*1e6
echo "ib_ua = $&ib_ua"
echo "nb_copy_ua = $&nb_copy_ua"
echo "pb_copy_ua = $&pb_copy_ua"
echo "iref_pin_ua = $&iref_pin_ua"
echo "nr_copy_ua = $&nr_copy_ua"
echo "pr_copy_ua = $&pr_copy_ua"
echo "nb_v = $&vnb"
echo "pb_v = $&vpb"
echo "nc_v = $&vnc"
echo "pc_v = $&vpc"
echo "nr_v = $&vnr"
echo "pr_v = $&vpr"
echo "iref_v = $&viref"
echo "nc_margin_mv = $&nc_margin_mv"
echo "pc_margin_mv = $&pc_margin_mv"
echo "idd_ua = $&idd_ua"
echo "pd_idd_ua = $&pd_idd_ua"
echo "pd_iref_v = $&pdiref"
echo "pd_nb_v = $&pdnb"
echo "pd_pb_v = $&pdpb"
echo "pd_nc_v = $&pdnc"
echo "pd_pc_v = $&pdpc"
echo "pd_nr_v = $&pdnr"
echo "pd_pr_v = $&pdpr"
.endc
.end
