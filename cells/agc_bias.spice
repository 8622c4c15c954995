* AGC bias generator

.subckt agc_bias VDD VSS EN IREF NB PB NC PC NR PR ENI ENB

* enable buffer
xbufn1 enbar EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ input stage, light load on EN
xbufp1 enbar EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xbufn2 ENI enbar VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives every block's switches
xbufp2 ENI enbar VDD VDD sg13_lv_pmos w=2u l=0.13u
xbufn3 ENB ENI VSS VSS sg13_lv_nmos w=1u l=0.13u
xbufp3 ENB ENI VDD VDD sg13_lv_pmos w=2u l=0.13u

* beta multiplier
xmirror mirror PB VDD VDD sg13_lv_pmos w=8u l=2u $ PMOS unit, gm/ID 10.5 at 0.63 uA/um (tt table)
xmirrorsw mirror ENI NB VSS sg13_lv_nmos w=2u l=0.13u $ sees VGS of VDD - NB, above 0.6 V
xdiode NB NB VSS VSS sg13_lv_nmos w=2u l=2u $ NMOS unit, gm/ID 10.5 at 2.5 uA/um (tt table)
xdiodep PB PB VDD VDD sg13_lv_pmos w=8u l=2u $ PMOS unit
xwide PB NB degen VSS sg13_lv_nmos w=2u l=2u m=4 $ four unit fingers, K = 4
xdegen degen foot VSS rppd w=1u l=76u $ 20 kOhm sets IB = 5 uA at tt
xfootsw foot ENI VSS VSS sg13_lv_nmos w=4u l=0.13u $ wide, adds under 2 % to the resistor

* start-up
xsensesw sensetop ENB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xsenseup sense NB sensetop VDD sg13_lv_pmos w=0.5u l=20u $ weak pull-up, 0.1 to 0.45 uA once running
xsensedown sense NB VSS VSS sg13_lv_nmos w=2u l=2u $ unit copy outpulls it once IB flows
xsenseoff sense ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinject PB sense NB VSS sg13_lv_nmos w=1u l=0.13u $ off with VGS below zero once running

* NMOS cascode gate
xncfeed ncfeed PB VDD VDD sg13_lv_pmos w=8u l=2u $ PMOS unit, carries IB
xncsw NC ENB ncfeed VDD sg13_lv_pmos w=2u l=0.13u
xncdiode NC NC ncsource VSS sg13_lv_nmos w=2u l=2u $ replica of a unit cascode with its body effect
xncres ncsource VSS VSS rppd w=0.5u l=110u $ IB times 57 kOhm, Vdsat + 0.1 V of a unit mirror

* PMOS cascode gate
xwidefeed widefeed PB VDD VDD sg13_lv_pmos w=8u l=2u
xwidesw widefeed ENI widegate VSS sg13_lv_nmos w=2u l=0.13u
xwidediode widegate widegate VSS VSS sg13_lv_nmos w=2u l=2u m=8 $ 0.3 uA/um, Vdsat near 0.1 V
xpcres VDD pcsource VSS rppd w=0.5u l=110u $ same drop as the NMOS side
xpcdiode PC PC pcsource VDD sg13_lv_pmos w=8u l=2u $ replica of a unit PMOS cascode
xpcsw PC ENI pcsink VSS sg13_lv_nmos w=2u l=0.13u
xpcsink pcsink widegate VSS VSS sg13_lv_nmos w=2u l=2u m=8 $ fits under PC = 0.29 V at ss, -20 C

* reference input
xreftop IREF IREF refgate VSS sg13_lv_nmos w=8u l=4u m=8 $ weak inversion, lifts the pin by 0.2 V
xrefdiode refgate refgate VSS VSS sg13_lv_nmos w=2u l=2u $ NMOS unit carrying IREF
xrefpass refgate ENI NR VSS sg13_lv_nmos w=1u l=0.13u $ opens NR in power-down, the pin still sinks
xprdiode PR PR VDD VDD sg13_lv_pmos w=8u l=2u $ PMOS unit carrying IREF
xprcascode PR IREF prcascode VSS sg13_lv_nmos w=8u l=4u m=8 $ copy of xreftop, holds the copy's VDS at NR
xprsw prcascode ENI prsink VSS sg13_lv_nmos w=2u l=0.13u
xprsink prsink NR VSS VSS sg13_lv_nmos w=2u l=2u $ NMOS unit copy

* power-down clamps
xnboff NB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xncoff NC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xnroff NR ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xwideoff widegate ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpboff PB ENI VDD VDD sg13_lv_pmos w=1u l=0.13u
xpcoff PC ENI VDD VDD sg13_lv_pmos w=1u l=0.13u
xproff PR ENI VDD VDD sg13_lv_pmos w=1u l=0.13u

* line wiring to the other blocks
xwirenb NB VSS cparasitic c=50f
xwirepb PB VSS cparasitic c=50f
xwirenc NC VSS cparasitic c=50f
xwirepc PC VSS cparasitic c=50f
xwirenr NR VSS cparasitic c=50f
xwirepr PR VSS cparasitic c=50f
xwireeni ENI VSS cparasitic c=50f
xwireenb ENB VSS cparasitic c=50f
* hold the bias lines at signal frequencies
* The detector's and the buffer's gate charge put signal on PB and NB, which
* moved the OUT sources and cost 2 MHz of bandwidth at ff, 85 C. 2 pF a line.
xcpb PB VDD cap_cmim w=36u l=36u
xcpr PR VDD cap_cmim w=36u l=36u
xcpc PC VDD cap_cmim w=36u l=36u
xcnb NB VSS cap_cmim w=36u l=36u
xcnr NR VSS cap_cmim w=36u l=36u
xcnc NC VSS cap_cmim w=36u l=36u
.ends agc_bias
