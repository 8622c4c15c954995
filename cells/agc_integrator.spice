* AGC loop integrator

.subckt agc_integrator VDD VSS IAVG ICTL NB PB NC PC NR PR ENI ENB

* detector input
xavgdiode IAVG IAVG VSS VSS sg13_lv_nmos w=1.5u l=8u m=8 $ 32 uA within 0.57 V at ss, -20 C; 0.3 V at IREF (tt)
xavgcopy avgfoot IAVG VSS VSS sg13_lv_nmos w=1.5u l=8u $ one eighth
xavgcascode avgturn source avgfoot VSS sg13_lv_nmos w=0.5u l=8u $ VGS near the pair's VSG, so the copy's drain follows hold like xrefsink's

* IAVG/8 into the capacitor, limited to 0.4 IREF
* Both limiters carry the same current, so the mirror stays exact below the
* limit; above it the error saturates at -2.2 IREF/8 and keeps its sign.
xavglimit avglimited localline vddlocal VDD sg13_lv_pmos w=4u l=2u m=2 $ two local fingers
xavgturn avgturn avgturn avglimited VDD sg13_lv_pmos w=8u l=5u $ low VSG, room for xavgcascode
xavgsourcelimit avgsourcelimited localline vddlocal VDD sg13_lv_pmos w=4u l=2u m=2
xavgsource hold avgturn avgsourcelimited VDD sg13_lv_pmos w=8u l=5u

* IREF/8 out of the capacitor
xreffeed reffeed PR VDD VDD sg13_lv_pmos w=8u l=2u $ PR unit, switch on the drain side keeps its VSG exact
xreffeedsw refstack ENB reffeed VDD sg13_lv_pmos w=2u l=0.13u
xrefstack refstack refstack refdiode VSS sg13_lv_nmos w=2u l=8u m=8 $ replica of xlocalcascode, sets its gate
xrefdiode refdiode refdiode VSS VSS sg13_lv_nmos w=1.5u l=8u m=8 $ same fingers as the detector input
xrefsink hold refdiode VSS VSS sg13_lv_nmos w=1.5u l=8u

* local PMOS line, 0.2 IREF a finger
* The gate sits at VDD in power-down, so every local copy wakes up with its
* feed and none runs ahead of the IREF sinks.
xlocalhead vddlocal ENB VDD VDD sg13_lv_pmos w=20u l=0.13u ng=2 $ off device of every local copy
xlocalfeed localfoot refdiode VSS VSS sg13_lv_nmos w=1.5u l=8u m=8 $ IREF
xlocalcascode localline refstack localfoot VSS sg13_lv_nmos w=2u l=8u m=8 $ holds the feed at the diode's VDS
xlocaldiode localline localline vddlocal VDD sg13_lv_pmos w=4u l=2u m=5 $ 0.16 uA/um, weak inversion
xlocaloff localline ENI VDD VDD sg13_lv_pmos w=1u l=0.13u

* capacitor and preset
xcap hold common cap_cmim w=100u l=134u $ 20.1 pF, omega_i = gm/(8 C) = 0.47 Mrad/s at gm = 75 uS (tt), damping 1.4 with the core's law slope of 1.15
xpreset hold ENB common VSS sg13_lv_nmos w=1u l=0.13u $ zero on the capacitor, the top clamp on wake-up
xcommonoff common ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* common level from IREF and rppd
* Take common from IREF, not from NC. NC carries IB times an rppd and rises
* as the resistors fall, and a follower from NC put the pair's source at
* 0.95 V at ff, 85 C, 1.08 V, where the tail ran in triode. Here common is
* 0.6 IREF times 67 kOhm plus the long diode's extra VGS over the follower,
* 0.19 to 0.28 V over every corner. The tap above it sets the cascodes of the
* turn side and the top catch.
xcommonfeed cascodegate localline vddlocal VDD sg13_lv_pmos w=4u l=2u m=3 $ 0.6 IREF, as in the follower
xcascodetap cascodegate commongate VSS rppd w=0.5u l=30u $ 15.6 kOhm, 30 mV above the follower's gate
xcommondiode commongate commongate commonfoot VSS sg13_lv_nmos w=1.5u l=8u $ 80 to 134 mV more VGS than xcommon, ss to ff
xcommonres commonfoot VSS VSS rppd w=0.5u l=129u $ 67 kOhm

* common node and shifted reference
* A follower holds the capacitor's lower plate near 15 kOhm, so error
* current through the capacitor hardly moves the pair's common mode.
xcommonhead commonhead ENB VDD VDD sg13_lv_pmos w=2u l=0.13u
xcommon commonhead commongate common VSS sg13_lv_nmos w=1.5u l=2u $ 0.6 IREF
xcommonsink common refdiode VSS VSS sg13_lv_nmos w=1.5u l=8u m=8 $ IREF, 0.6 IREF in the follower
xcommonclamp VSS refdiode common VDD sg13_lv_pmos w=1u l=0.5u $ holds common down until the IREF sinks are up
xreferencesource reference localline vddlocal VDD sg13_lv_pmos w=4u l=2u m=2 $ fixed 0.4 IREF, so hold - reference = Vcap - 65 mV
xshift reference common VSS rppd w=0.5u l=100u $ 52 kOhm, the preset sits 8 to 19 mV past the top clamp

* transconductor
* The tail has no series switch, because PR at VDD turns it off in
* power-down and a switch took 12 mV of its headroom at ff, 85 C, 1.08 V.
* It copies IREF, not IB, so omega_i holds over corners as the detector's pole does.
xtail source PR VDD VDD sg13_lv_pmos w=8u l=2u m=3 $ three PR units, 3 IREF
xpairhold sum hold source source sg13_lv_pmos w=10u l=2u $ own n-well, gm/ID 11 at 0.5 uA/um (tt table), 2 x 28 uS
xpairref mirror reference source source sg13_lv_pmos w=10u l=2u
xload mirror mirror VSS VSS sg13_lv_nmos w=8u l=8u m=4 $ long and wide, saturated at node sum at ff, 85 C
xloadcopy sum mirror VSS VSS sg13_lv_nmos w=8u l=8u m=4
xoffset sum localline vddlocal VDD sg13_lv_pmos w=4u l=2u m=6 $ 1.2 IREF, centres the window on the pair
xsum suminner sum VSS VSS sg13_lv_nmos w=2u l=4u m=2 $ self-cascode diode
xsumtop sum sum suminner VSS sg13_lv_nmos w=2u l=2u m=4

* output, ICTL = 1.2 IREF + 1.5 max(Isum - 0.4 IREF, 0)
* The pedestal feeds the cascode's source, so the cascode, not the PMOS
* diode, cuts off at the bottom clamp and the knee does not depend on
* the headroom at node turn. The top catch holds Isum at 2.0 IREF. The
* ceiling sits above it at 1.8 IREF of turn current, because a ceiling at
* the clamp itself drops 0.2 V across its soft knee inside the window and
* crushes the cascode below it at ss, -20 C. It still caps ICTL at 2.6 Io
* while the catch pulls the preset back on wake-up.
xturncopy turninner sum VSS VSS sg13_lv_nmos w=2u l=4u m=2 $ self-cascode copy
xturncopytop turnfoot sum turninner VSS sg13_lv_nmos w=2u l=2u m=4
xturncascode turn cascodegate turnfoot VSS sg13_lv_nmos w=2u l=2u m=16 $ 0.16 uA/um at the top clamp, 50 mV less VGS, room for the self-cascode copy
xpedestal turnfoot localline vddlocal VDD sg13_lv_pmos w=4u l=2u m=2 $ 0.4 IREF, the bottom clamp
xceiling turnsource localline vddlocal VDD sg13_lv_pmos w=4u l=2u m=9 $ 1.8 IREF
xturn turn turn turnsource VDD sg13_lv_pmos w=4u l=2u m=20 $ weak inversion at the top clamp, headroom at ss, -20 C
xcopyceiling copysource localline vddlocal VDD sg13_lv_pmos w=4u l=2u m=13 $ same stack as the diode side, 3:2
xcopyceilinghalf copysource localline vddlocal VDD sg13_lv_pmos w=4u l=4u $ half a finger, PMOS VT hardly moves from 2 to 4 um
xcopy ICTL turn copysource VDD sg13_lv_pmos w=4u l=2u m=30
xfloor floorfoot localline vddlocal VDD sg13_lv_pmos w=4u l=2u m=6 $ 1.2 IREF = 0.8 Io
xfloorcascode ICTL floorgate floorfoot VDD sg13_lv_pmos w=4u l=2u m=3 $ half the fingers, room for ICTL at 0.6 V at ss, -20 C

* floor cascode gate, NC less one VGS
* The floor's foot wants a gate that rises from ss, -20 C to ff, 85 C as NC
* does, so it keeps the follower that common had.
xfloorgate commonhead NC floorgate VSS sg13_lv_nmos w=1.5u l=2u $ 0.34, 0.23, 0.44 V at tt, ss, ff at 1.08 V
xfloorgatesink floorgate refdiode VSS VSS sg13_lv_nmos w=1.5u l=8u m=5 $ 0.6 IREF, VGS as common's follower had
xfloorgateoff floorgate ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* bottom catch, sinks from the capacitor once Isum falls below the pedestal
* Stacked short devices keep the leakage into hold under 1 % of IREF/8
* at ff, 85 C; long ones leak more there.
xlowcopy lowinner sum VSS VSS sg13_lv_nmos w=2u l=4u m=2 $ copy of the turn side's comparison
xlowcopytop low sum lowinner VSS sg13_lv_nmos w=2u l=2u m=4
xlowthreshold low localline vddlocal VDD sg13_lv_pmos w=4u l=2u m=2 $ same as the pedestal
xlowdiode low low lowmid VSS sg13_lv_nmos w=0.3u l=0.13u
xlowdiodefoot lowmid low VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xlowcatch hold low lowcatchmid VSS sg13_lv_nmos w=0.3u l=0.13u m=3 $ gain 3, more cost the loop its phase margin at ff, 85 C
xlowcatchfoot lowcatchmid low VSS VSS sg13_lv_nmos w=0.3u l=0.13u m=3

* top catch, sources into the capacitor once Isum exceeds 2.0 IREF
* The heads on the local line keep it off until its threshold exists.
xhighcopy highinner sum VSS VSS sg13_lv_nmos w=2u l=4u $ half a copy
xhighcopytop highfoot sum highinner VSS sg13_lv_nmos w=2u l=2u m=2
xhighcascode high cascodegate highfoot VSS sg13_lv_nmos w=2u l=2u m=8 $ same density as xturncascode
xhighthreshold high localline vddlocal VDD sg13_lv_pmos w=4u l=2u m=5 $ half of 2.0 IREF, the top clamp
xhighdiode high high highmid VDD sg13_lv_pmos w=0.5u l=2u $ long narrow PMOS leak least at ff, 85 C
xhighdiodemid highmid high highhead VDD sg13_lv_pmos w=0.5u l=2u
xhighdiodehead highhead localline vddlocal VDD sg13_lv_pmos w=4u l=2u
xhighcatch hold high highcatchmid VDD sg13_lv_pmos w=0.5u l=2u m=3 $ gain 1.5
xhighcatchmid highcatchmid high highcatchhead VDD sg13_lv_pmos w=0.5u l=2u m=3
xhighcatchhead highcatchhead localline vddlocal VDD sg13_lv_pmos w=4u l=2u m=5
.ends agc_integrator
