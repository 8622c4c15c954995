* Gain core
* Typed out by cells/agc_core_netlist.py. Change the script and run it again.
.include agc_mult.spice

.subckt agc_core VDD VSS IN VCM ICTL ICORE NB PB NC PC NR PR ENI ENB

* switch the cell rail
* short channel to block leakage in power-down, 10u for a drop of a few mV at 76 uA
xmsw VDDQ ENB VDD VDD sg13_lv_pmos w=10u l=0.13u

* hold the PMOS cascode gate
* PC comes from about 80 kOhm in the bias block and 52 cascodes here load it. Their
* gate charge carried signal from the later stages back into the input copies, a
* doublet near 10 MHz. 2 pF puts the line's pole near 1 MHz
xcpc PC VDD cap_cmim w=36u l=36u

* make VTOP from a replica cell at Io
* M1r and M2r are squaring devices with M2r's drain on the cell rail, so VTOP includes
* its DIBL; M3r under an M4 copy, as in the cells, senses that M1r carries Io
* Io = 1.5 IREF: six 2u fingers of the PR unit's density, short switch in series
xmvs VTOPS ENB VDD VDD sg13_lv_pmos w=2u l=0.13u
xmvp VTOP PR VTOPS VDD sg13_lv_pmos w=12u l=2.15u ng=6
xmv4 VTOP VTOP VTOPK VSS sg13_lv_nmos w=4u l=0.5u
xmv3 VTOPK VTOPR VSS VSS sg13_lv_nmos w=5u l=3u
xmv2 VDDQ VTOP VTOPR VSS sg13_lv_nmos w=5u l=3u
xmv1 VTOPR VTOPR VSS VSS sg13_lv_nmos w=5u l=3u
xmvoff VTOP ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* local NMOS line at IREF
* 0.5u fingers at L = 3u put VGS near 0.36 V, so the LV cascode fits and every copy
* runs at the diode's VDS
xmpni Pnim PR VDD VDD sg13_lv_pmos w=8u l=2.15u ng=4
xmpcni NI PC Pnim VDD sg13_lv_pmos w=0.55u l=0.35u
xmdni NIm NI VSS VSS sg13_lv_nmos w=2u l=3u ng=4
xmdcni NI NC NIm VSS sg13_lv_nmos w=1.3u l=0.5u

* bias the input follower at 2B
* B = 2.5 IREF = 1.67 Io covers the X peak and leaves B - 1.4 Io for Ybar at the top clamp
* Mx: ten fingers in weak inversion (gm/ID 22, L = 0.35u tt table) for a fast IN pole
* My: four 1.3u fingers at L = 2u, the copies below two fingers each. Narrow for
* FB: with 2u fingers FB fell to 0.33 V at ff, 85 C, 1.08 V, worst-case resistors, and
* Mx had 60 mV of VDS; 1.3u lifts FB by 50 mV with less gate charge, where L = 3u cost
* 0.5 MHz of bandwidth and raised THD
xmpfb Pfbm PR VDD VDD sg13_lv_pmos w=40u l=2.15u ng=20
xmpcfb FB PC Pfbm VDD sg13_lv_pmos w=2.7u l=0.35u
xmfx FB VB IN VSS sg13_lv_nmos w=20u l=0.35u ng=10
xmfy IN FB VSS VSS sg13_lv_nmos w=5.2u l=2u ng=4
xmfoff FB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* copy half the input current, B + IN/2
* cascodes at Mx's density hold each copy's drain at IN's voltage
xmhy4 H4 FB VSS VSS sg13_lv_nmos w=2.6u l=2u ng=2
xmhx4 S4 VB H4 VSS sg13_lv_nmos w=10u l=0.35u ng=5
xmhy3 H3 FB VSS VSS sg13_lv_nmos w=2.6u l=2u ng=2
xmhx3 S3 VB H3 VSS sg13_lv_nmos w=10u l=0.35u ng=5
xmhy2 H2 FB VSS VSS sg13_lv_nmos w=2.6u l=2u ng=2
xmhx2 S2 VB H2 VSS sg13_lv_nmos w=10u l=0.35u ng=5
xmhy1 H1 FB VSS VSS sg13_lv_nmos w=2.6u l=2u ng=2
xmhx1 S1 VB H1 VSS sg13_lv_nmos w=10u l=0.35u ng=5
xmhy0 H0 FB VSS VSS sg13_lv_nmos w=2.6u l=2u ng=2
xmhx0 S0 VB H0 VSS sg13_lv_nmos w=10u l=0.35u ng=5

* replicate the input voltage on VCM
* a fifth of the follower at Mx's density, sources up to 3 uA
xmprb Prbm PR VDD VDD sg13_lv_pmos w=8u l=2.15u ng=4
xmpcrb RB PC Prbm VDD sg13_lv_pmos w=0.55u l=0.35u
* Mry at short L for its threshold: RB, its VGS, keeps Mrx saturated at ff, 85 C, where
* a 2u/2u sink left it 65 mV in triode and the replica's loop gain near 1. Mrx then sees
* about 0.2 V more VDS than Mx, and 3 kOhm takes back the 10 mV that its DIBL adds to VCM;
* 20u x 20u on RB keeps the loop's margin with the faster sink
xmrx RB VB RXS VSS sg13_lv_nmos w=4u l=0.35u ng=2
xrrx RXS VCM VSS rppd w=0.5u l=5.5u
xmry VCM RB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xccr RB VSS cap_cmim w=20u l=20u

* set the follower gate
* IREF through 78 kOhm puts IN near 0.23 V: My saturated at 24 uA, Mx at 4 uA
* 1.9 pF keeps VB quiet. The cascodes' gates on VB see their sources swing by about
* 8 mV/uA, and with 0.9 pF VB followed IN above its 2 MHz pole, so Mx's gate moved
* with its source and the input follower's loop gain peaked with a phase lead
xmpvb Pvbm PR VDD VDD sg13_lv_pmos w=8u l=2.15u ng=4
xmpcvb VB PC Pvbm VDD sg13_lv_pmos w=0.55u l=0.35u
xmbx VB VB VBL VSS sg13_lv_nmos w=4u l=0.35u ng=2
xrbl VBL VSS VSS rppd w=0.5u l=150u
xmboff VB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
xcvb VB VSS cap_cmim w=36u l=36u

* take the control current
* W = 1.5u at L = 2u holds ICTL between 0.3 and 0.6 V from 0.8 to 2.4 Io at every corner
xmdctl ICTLm ICTL VSS VSS sg13_lv_nmos w=1.5u l=2u
xmdcctl ICTL NC ICTLm VSS sg13_lv_nmos w=3u l=0.35u

* control rep YP = ICTL + B - Io
* B - Io = IREF from the local line; a P copy feeds YN for the sinks into cells C
xmnyp1 Nyp1m ICTL VSS VSS sg13_lv_nmos w=1.5u l=2u
xmncyp1 YP NC Nyp1m VSS sg13_lv_nmos w=3u l=0.35u
xmnyp2 Nyp2m NI VSS VSS sg13_lv_nmos w=2u l=3u ng=4
xmncyp2 YP NC Nyp2m VSS sg13_lv_nmos w=1.3u l=0.5u
xmdyp YPm YP VDD VDD sg13_lv_pmos w=10u l=1u ng=10
xmdcyp YP PC YPm VDD sg13_lv_pmos w=2u l=0.35u
xmpyn Pynm YP VDD VDD sg13_lv_pmos w=10u l=1u ng=10
xmpcyn YN PC Pynm VDD sg13_lv_pmos w=2u l=0.35u
xmyn YN YN VSS VSS sg13_lv_nmos w=16u l=4u ng=4

* control rep YBP = B + Io - ICTL
* 20 IREF fingers less a copy of YP, so YP + YBP = 2B does not depend on ICTL
* YN and YBN at L = 4u: the cell nodes move 50 mV with Ic, long channels keep the sinks
xmnybp1 Nybp1m NI VSS VSS sg13_lv_nmos w=10u l=3u ng=20
xmncybp1 YBP NC Nybp1m VSS sg13_lv_nmos w=6.5u l=0.5u
xmpybp2 Pybp2m YP VDD VDD sg13_lv_pmos w=10u l=1u ng=10
xmpcybp2 YBP PC Pybp2m VDD sg13_lv_pmos w=2u l=0.35u
xmdybp YBPm YBP VDD VDD sg13_lv_pmos w=10u l=1u ng=10
xmdcybp YBP PC YBPm VDD sg13_lv_pmos w=2u l=0.35u
xmpybn Pybnm YBP VDD VDD sg13_lv_pmos w=10u l=1u ng=10
xmpcybn YBN PC Pybnm VDD sg13_lv_pmos w=2u l=0.35u
xmybn YBN YBN VSS VSS sg13_lv_nmos w=16u l=4u ng=4

* stage 4: sum node S4, signal copies
* PMOS at L = 0.5u, gm/ID 10 at B (tt table) for speed, LV cascode at PC
* XN at L = 1.5u puts VGS near the cell node, so its uncascoded copies match
xmds4 S4m S4 VDD VDD sg13_lv_pmos w=2.7u l=0.5u
xmdcs4 S4 PC S4m VDD sg13_lv_pmos w=1.4u l=0.35u
xmpxa4 Pxa4m S4 VDD VDD sg13_lv_pmos w=2.7u l=0.5u
xmpcxa4 A4 PC Pxa4m VDD sg13_lv_pmos w=1.4u l=0.35u
xmpxc4 Pxc4m S4 VDD VDD sg13_lv_pmos w=2.7u l=0.5u
xmpcxc4 C4 PC Pxc4m VDD sg13_lv_pmos w=1.4u l=0.35u
xmpxn4 Pxn4m S4 VDD VDD sg13_lv_pmos w=2.7u l=0.5u
xmpcxn4 XN4 PC Pxn4m VDD sg13_lv_pmos w=1.4u l=0.35u
xmxn4 XN4 XN4 VSS VSS sg13_lv_nmos w=6u l=1.5u
xmxb4 B4 XN4 VSS VSS sg13_lv_nmos w=6u l=1.5u
xmxd4 D4 XN4 VSS VSS sg13_lv_nmos w=6u l=1.5u

* stage 4: control copies
* a: B + X - (B - Ic), b: (B - Ic) - (B + X), c: B + X - (B + Ic), d: (B + Ic) - (B + X)
xmya4 A4 YBN VSS VSS sg13_lv_nmos w=16u l=4u ng=4
xmpyb4 Pyb4m YBP VDD VDD sg13_lv_pmos w=10u l=1u ng=10
xmpcyb4 B4 PC Pyb4m VDD sg13_lv_pmos w=2u l=0.35u
xmyc4 C4 YN VSS VSS sg13_lv_nmos w=16u l=4u ng=4
xmpyd4 Pyd4m YP VDD VDD sg13_lv_pmos w=10u l=1u ng=10
xmpcyd4 D4 PC Pyd4m VDD sg13_lv_pmos w=2u l=0.35u

* stage 4: multiplier
xmul4 VDDQ VSS VTOP A4 B4 C4 D4 S3 Q4 agc_mult

* stage 4: weighted output into S3
* units of IREF at L = 0.5u (PMOS) and 1u (NMOS); cells A and B sink straight
* from S3, so only the C and D pair needs a mirror
xmdq4 Q4m Q4 VDD VDD sg13_lv_pmos w=2.4u l=0.5u m=3
xmdcq4 Q4 PC Q4m VDD sg13_lv_pmos w=0.52u l=0.35u m=3
xmpq4 Pq4m Q4 VDD VDD sg13_lv_pmos w=2.4u l=0.5u m=3
xmpcq4 S3 PC Pq4m VDD sg13_lv_pmos w=0.52u l=0.35u m=3

* stage 3: sum node S3, signal copies
xmds3 S3m S3 VDD VDD sg13_lv_pmos w=2.7u l=0.5u
xmdcs3 S3 PC S3m VDD sg13_lv_pmos w=1.4u l=0.35u
xmpxa3 Pxa3m S3 VDD VDD sg13_lv_pmos w=2.7u l=0.5u
xmpcxa3 A3 PC Pxa3m VDD sg13_lv_pmos w=1.4u l=0.35u
xmpxc3 Pxc3m S3 VDD VDD sg13_lv_pmos w=2.7u l=0.5u
xmpcxc3 C3 PC Pxc3m VDD sg13_lv_pmos w=1.4u l=0.35u
xmpxn3 Pxn3m S3 VDD VDD sg13_lv_pmos w=2.7u l=0.5u
xmpcxn3 XN3 PC Pxn3m VDD sg13_lv_pmos w=1.4u l=0.35u
xmxn3 XN3 XN3 VSS VSS sg13_lv_nmos w=6u l=1.5u
xmxb3 B3 XN3 VSS VSS sg13_lv_nmos w=6u l=1.5u
xmxd3 D3 XN3 VSS VSS sg13_lv_nmos w=6u l=1.5u

* stage 3: control copies
xmya3 A3 YBN VSS VSS sg13_lv_nmos w=16u l=4u ng=4
xmpyb3 Pyb3m YBP VDD VDD sg13_lv_pmos w=10u l=1u ng=10
xmpcyb3 B3 PC Pyb3m VDD sg13_lv_pmos w=2u l=0.35u
xmyc3 C3 YN VSS VSS sg13_lv_nmos w=16u l=4u ng=4
xmpyd3 Pyd3m YP VDD VDD sg13_lv_pmos w=10u l=1u ng=10
xmpcyd3 D3 PC Pyd3m VDD sg13_lv_pmos w=2u l=0.35u

* stage 3: multiplier
xmul3 VDDQ VSS VTOP A3 B3 C3 D3 P3 Q3 agc_mult

* stage 3: weighted output into S2
* weight 4/3: four units against three
xmdq3 Q3m Q3 VDD VDD sg13_lv_pmos w=2.4u l=0.5u m=3
xmdcq3 Q3 PC Q3m VDD sg13_lv_pmos w=0.52u l=0.35u m=3
xmpq3 Pq3m Q3 VDD VDD sg13_lv_pmos w=2.4u l=0.5u m=4
xmpcq3 S2 PC Pq3m VDD sg13_lv_pmos w=0.52u l=0.35u m=4
xmdp3 P3m P3 VDD VDD sg13_lv_pmos w=2.4u l=0.5u m=3
xmdcp3 P3 PC P3m VDD sg13_lv_pmos w=0.52u l=0.35u m=3
xmpp3 Pp3m P3 VDD VDD sg13_lv_pmos w=2.4u l=0.5u m=3
xmpcp3 N3 PC Pp3m VDD sg13_lv_pmos w=0.52u l=0.35u m=3
xmdn3 N3m N3 VSS VSS sg13_lv_nmos w=1.8u l=1u m=3
xmdcn3 N3 NC N3m VSS sg13_lv_nmos w=0.8u l=0.35u m=3
xmnn3 Nn3m N3 VSS VSS sg13_lv_nmos w=1.8u l=1u m=4
xmncn3 S2 NC Nn3m VSS sg13_lv_nmos w=0.8u l=0.35u m=4

* stage 2: sum node S2, signal copies
xmds2 S2m S2 VDD VDD sg13_lv_pmos w=2.7u l=0.5u
xmdcs2 S2 PC S2m VDD sg13_lv_pmos w=1.4u l=0.35u
xmpxa2 Pxa2m S2 VDD VDD sg13_lv_pmos w=2.7u l=0.5u
xmpcxa2 A2 PC Pxa2m VDD sg13_lv_pmos w=1.4u l=0.35u
xmpxc2 Pxc2m S2 VDD VDD sg13_lv_pmos w=2.7u l=0.5u
xmpcxc2 C2 PC Pxc2m VDD sg13_lv_pmos w=1.4u l=0.35u
xmpxn2 Pxn2m S2 VDD VDD sg13_lv_pmos w=2.7u l=0.5u
xmpcxn2 XN2 PC Pxn2m VDD sg13_lv_pmos w=1.4u l=0.35u
xmxn2 XN2 XN2 VSS VSS sg13_lv_nmos w=6u l=1.5u
xmxb2 B2 XN2 VSS VSS sg13_lv_nmos w=6u l=1.5u
xmxd2 D2 XN2 VSS VSS sg13_lv_nmos w=6u l=1.5u

* stage 2: control copies
xmya2 A2 YBN VSS VSS sg13_lv_nmos w=16u l=4u ng=4
xmpyb2 Pyb2m YBP VDD VDD sg13_lv_pmos w=10u l=1u ng=10
xmpcyb2 B2 PC Pyb2m VDD sg13_lv_pmos w=2u l=0.35u
xmyc2 C2 YN VSS VSS sg13_lv_nmos w=16u l=4u ng=4
xmpyd2 Pyd2m YP VDD VDD sg13_lv_pmos w=10u l=1u ng=10
xmpcyd2 D2 PC Pyd2m VDD sg13_lv_pmos w=2u l=0.35u

* stage 2: multiplier
xmul2 VDDQ VSS VTOP A2 B2 C2 D2 P2 Q2 agc_mult

* stage 2: weighted output into S1
* weight 2: six units against three
xmdq2 Q2m Q2 VDD VDD sg13_lv_pmos w=2.4u l=0.5u m=3
xmdcq2 Q2 PC Q2m VDD sg13_lv_pmos w=0.52u l=0.35u m=3
xmpq2 Pq2m Q2 VDD VDD sg13_lv_pmos w=2.4u l=0.5u m=6
xmpcq2 S1 PC Pq2m VDD sg13_lv_pmos w=0.52u l=0.35u m=6
xmdp2 P2m P2 VDD VDD sg13_lv_pmos w=2.4u l=0.5u m=3
xmdcp2 P2 PC P2m VDD sg13_lv_pmos w=0.52u l=0.35u m=3
xmpp2 Pp2m P2 VDD VDD sg13_lv_pmos w=2.4u l=0.5u m=3
xmpcp2 N2 PC Pp2m VDD sg13_lv_pmos w=0.52u l=0.35u m=3
xmdn2 N2m N2 VSS VSS sg13_lv_nmos w=1.8u l=1u m=3
xmdcn2 N2 NC N2m VSS sg13_lv_nmos w=0.8u l=0.35u m=3
xmnn2 Nn2m N2 VSS VSS sg13_lv_nmos w=1.8u l=1u m=6
xmncn2 S1 NC Nn2m VSS sg13_lv_nmos w=0.8u l=0.35u m=6

* stage 1: sum node S1, signal copies
xmds1 S1m S1 VDD VDD sg13_lv_pmos w=2.7u l=0.5u
xmdcs1 S1 PC S1m VDD sg13_lv_pmos w=1.4u l=0.35u
xmpxa1 Pxa1m S1 VDD VDD sg13_lv_pmos w=2.7u l=0.5u
xmpcxa1 A1 PC Pxa1m VDD sg13_lv_pmos w=1.4u l=0.35u
xmpxc1 Pxc1m S1 VDD VDD sg13_lv_pmos w=2.7u l=0.5u
xmpcxc1 C1 PC Pxc1m VDD sg13_lv_pmos w=1.4u l=0.35u
xmpxn1 Pxn1m S1 VDD VDD sg13_lv_pmos w=2.7u l=0.5u
xmpcxn1 XN1 PC Pxn1m VDD sg13_lv_pmos w=1.4u l=0.35u
xmxn1 XN1 XN1 VSS VSS sg13_lv_nmos w=6u l=1.5u
xmxb1 B1 XN1 VSS VSS sg13_lv_nmos w=6u l=1.5u
xmxd1 D1 XN1 VSS VSS sg13_lv_nmos w=6u l=1.5u

* stage 1: control copies
xmya1 A1 YBN VSS VSS sg13_lv_nmos w=16u l=4u ng=4
xmpyb1 Pyb1m YBP VDD VDD sg13_lv_pmos w=10u l=1u ng=10
xmpcyb1 B1 PC Pyb1m VDD sg13_lv_pmos w=2u l=0.35u
xmyc1 C1 YN VSS VSS sg13_lv_nmos w=16u l=4u ng=4
xmpyd1 Pyd1m YP VDD VDD sg13_lv_pmos w=10u l=1u ng=10
xmpcyd1 D1 PC Pyd1m VDD sg13_lv_pmos w=2u l=0.35u

* stage 1: multiplier
xmul1 VDDQ VSS VTOP A1 B1 C1 D1 P1 Q1 agc_mult

* stage 1: weighted output into S0
* subtract at 1:1 into Z first, the weight of 4 costs less on a small bias
xmdq1 Q1m Q1 VDD VDD sg13_lv_pmos w=2.4u l=0.5u m=3
xmdcq1 Q1 PC Q1m VDD sg13_lv_pmos w=0.52u l=0.35u m=3
xmdp1 P1m P1 VDD VDD sg13_lv_pmos w=2.4u l=0.5u m=3
xmdcp1 P1 PC P1m VDD sg13_lv_pmos w=0.52u l=0.35u m=3
xmpp1 Pp1m P1 VDD VDD sg13_lv_pmos w=2.4u l=0.5u m=3
xmpcp1 Z PC Pp1m VDD sg13_lv_pmos w=0.52u l=0.35u m=3
xmpq1 Pq1m Q1 VDD VDD sg13_lv_pmos w=2.4u l=0.5u m=3
xmpcq1 N1 PC Pq1m VDD sg13_lv_pmos w=0.52u l=0.35u m=3
xmdn1 N1m N1 VSS VSS sg13_lv_nmos w=1.8u l=1u m=3
xmdcn1 N1 NC N1m VSS sg13_lv_nmos w=0.8u l=0.35u m=3
xmnn1 Nn1m N1 VSS VSS sg13_lv_nmos w=1.8u l=1u m=3
xmncn1 Z NC Nn1m VSS sg13_lv_nmos w=0.8u l=0.35u m=3

* stage 1: scale the difference by 4 around Bm
* Bm = 1.5 IREF: 0.75 IREF starved Z at the top of the window in a mismatch sample
xmpzb Pzbm PR VDD VDD sg13_lv_pmos w=12u l=2.15u ng=6
xmpczb Z PC Pzbm VDD sg13_lv_pmos w=0.8u l=0.35u
xmdz Zm Z VSS VSS sg13_lv_nmos w=2u l=1u
xmdcz Z NC Zm VSS sg13_lv_nmos w=0.6u l=0.35u
xmnz Nzm Z VSS VSS sg13_lv_nmos w=2u l=1u m=4
xmncz S0 NC Nzm VSS sg13_lv_nmos w=0.6u l=0.35u m=4
xmpzo Pzom PR VDD VDD sg13_lv_pmos w=48u l=2.15u ng=24
xmpczo S0 PC Pzom VDD sg13_lv_pmos w=3.2u l=0.35u

* push-pull output
* S0 carries 1.5 IREF above B so that the output swing clears the DC offsets
* PMOS at twice PX for 50 mV margin with ICORE at 0.65 V, ss_cold
xmds0 S0m S0 VDD VDD sg13_lv_pmos w=6u l=0.5u ng=2
xmdcs0 S0 PC S0m VDD sg13_lv_pmos w=2.1u l=0.35u
xmpo Pom S0 VDD VDD sg13_lv_pmos w=6u l=0.5u ng=2
xmpco ICORE PC Pom VDD sg13_lv_pmos w=2.1u l=0.35u
xmns0b Ns0bm NI VSS VSS sg13_lv_nmos w=2.5u l=3u ng=5
xmncs0b S0 NC Ns0bm VSS sg13_lv_nmos w=1.7u l=0.5u
xmno Nom NI VSS VSS sg13_lv_nmos w=7.5u l=3u ng=15
xmnco ICORE NC Nom VSS sg13_lv_nmos w=5u l=0.5u

.ends agc_core
