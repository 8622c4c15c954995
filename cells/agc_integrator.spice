* AGC loop integrator

.subckt agc_integrator VDD VSS IAVG ICTL NB PB NC PC NR PR ENI ENB

* detector input, one eighth to the capacitor
xinput1 IAVG IAVG VSS VSS sg13_lv_nmos w=0.5u l=8u $ 0.8 uA/um at IREF, holds IAVG near 0.38 V (tt)
xinput2 IAVG IAVG VSS VSS sg13_lv_nmos w=0.5u l=8u
xinput3 IAVG IAVG VSS VSS sg13_lv_nmos w=0.5u l=8u
xinput4 IAVG IAVG VSS VSS sg13_lv_nmos w=0.5u l=8u
xinput5 IAVG IAVG VSS VSS sg13_lv_nmos w=0.5u l=8u
xinput6 IAVG IAVG VSS VSS sg13_lv_nmos w=0.5u l=8u
xinput7 IAVG IAVG VSS VSS sg13_lv_nmos w=0.5u l=8u
xinput8 IAVG IAVG VSS VSS sg13_lv_nmos w=0.5u l=8u
xerrorsink hold IAVG VSS VSS sg13_lv_nmos w=0.5u l=8u $ one finger of eight

* reference, one eighth to the capacitor
xreffeed reffeed PR VDD VDD sg13_lv_pmos w=8u l=2u $ PMOS unit carrying IREF
xreffeedsw reffeed ENI refdiode VSS sg13_lv_nmos w=1u l=0.13u
xrefdiode1 refdiode refdiode VSS VSS sg13_lv_nmos w=0.5u l=8u $ same fingers as the detector input
xrefdiode2 refdiode refdiode VSS VSS sg13_lv_nmos w=0.5u l=8u
xrefdiode3 refdiode refdiode VSS VSS sg13_lv_nmos w=0.5u l=8u
xrefdiode4 refdiode refdiode VSS VSS sg13_lv_nmos w=0.5u l=8u
xrefdiode5 refdiode refdiode VSS VSS sg13_lv_nmos w=0.5u l=8u
xrefdiode6 refdiode refdiode VSS VSS sg13_lv_nmos w=0.5u l=8u
xrefdiode7 refdiode refdiode VSS VSS sg13_lv_nmos w=0.5u l=8u
xrefdiode8 refdiode refdiode VSS VSS sg13_lv_nmos w=0.5u l=8u
xrefcopy refcopy refdiode VSS VSS sg13_lv_nmos w=0.5u l=8u
xrefcopysw refturn ENI refcopy VSS sg13_lv_nmos w=1u l=0.13u
xrefturn refturn refturn VDD VDD sg13_lv_pmos w=0.5u l=10u $ long pair, output resistance above 50 MOhm
xerrorsource errorsource refturn VDD VDD sg13_lv_pmos w=0.5u l=10u
xerrorsourcesw errorsource ENI hold VSS sg13_lv_nmos w=1u l=0.13u

* integrating capacitor, floating on the pair's common-mode node
xcap hold common cap_cmim w=100u l=109u $ 16.4 pF, omega_i = gm/(8 C) = 0.64 Mrad/s at gm = 84 uS
xpreset hold ENB common VSS sg13_lv_nmos w=1u l=0.13u $ shorts the capacitor, the top clamp on wake-up
xcommonoff common ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* common-mode node and shifted reference
xcommonhead commonhead ENB VDD VDD sg13_lv_pmos w=2u l=0.13u
xcommon common common commonhead VDD sg13_lv_pmos w=1u l=3u $ VSG 0.25 V above the pair's, tail headroom
xshift common reference VSS rppd w=0.5u l=44u $ IREF times 23 kOhm, the preset sits 20 mV past the top clamp
xreferencesink reference NR VSS VSS sg13_lv_nmos w=2u l=2u $ NMOS unit carrying IREF

* transconductor
xtail tail PB VDD VDD sg13_lv_pmos w=8u l=2u m=3 $ three PMOS units, 3 IB
xtailsw source ENB tail VDD sg13_lv_pmos w=4u l=0.13u
xpairhold mirror hold source VDD sg13_lv_pmos w=10u l=2u m=2 $ gm/ID 11 at 0.38 uA/um, gm = 84 uS (tt)
xpairref sum reference source VDD sg13_lv_pmos w=10u l=2u m=2
xload mirror mirror VSS VSS sg13_lv_nmos w=8u l=8u m=2 $ long, low output conductance at node sum
xloadcopy sum mirror VSS VSS sg13_lv_nmos w=8u l=8u m=2
xoffsethead offsethead ENB VDD VDD sg13_lv_pmos w=4u l=0.13u
xoffset sum PR offsethead VDD sg13_lv_pmos w=9.6u l=2u $ 1.2 IREF, centres the window on the pair
xoffsetpedestal sum PR offsethead VDD sg13_lv_pmos w=4u l=2u $ 0.5 IREF pedestal, keeps node sum low-impedance
xsum sumfoot sum VSS VSS sg13_lv_nmos w=2u l=4u m=2 $ self-cascode diode
xsumtop sum sum sumfoot VSS sg13_lv_nmos w=2u l=2u m=4

* output with clamps
xsumcopy copyfoot sum VSS VSS sg13_lv_nmos w=2u l=4u m=2 $ self-cascode copy
xsumcopytop copytop sum copyfoot VSS sg13_lv_nmos w=2u l=2u m=4
xsumcascode turn NC copytop VSS sg13_lv_nmos w=2u l=2u m=8 $ NMOS cascode, holds the copy's drain near node sum
xpedestalhead pedestalhead ENB VDD VDD sg13_lv_pmos w=2u l=0.13u
xpedestal turn PR pedestalhead VDD sg13_lv_pmos w=4u l=2u $ removes the pedestal, the bottom clamp where xturn cuts off
xlimit limit PR VDD VDD sg13_lv_pmos w=10u l=2u m=2 $ 2.5 IREF, the top clamp
xlimitsw turnsource ENB limit VDD sg13_lv_pmos w=4u l=0.13u
xturn turn turn turnsource VDD sg13_lv_pmos w=8u l=2u m=4
xcopylimit copylimit PR VDD VDD sg13_lv_pmos w=10u l=2u m=2 $ same stack as the diode side
xcopylimitsw copysource ENB copylimit VDD sg13_lv_pmos w=4u l=0.13u
xcopy ICTL turn copysource VDD sg13_lv_pmos w=8u l=2u m=4
xfloorhead floorhead ENB VDD VDD sg13_lv_pmos w=4u l=0.13u
xfloor ICTL PR floorhead VDD sg13_lv_pmos w=9.6u l=2u $ 1.2 IREF, ICTL at the bottom clamp
.ends agc_integrator
