* AGC current buffer

.subckt agc_buffer VDD VSS ICORE OUT IDET NB PB NC PC NR PR ENI ENB

* supply switch
xheader vddi ENB VDD VDD sg13_lv_pmos w=100u l=0.13u $ short channel, off device of every supply path; 2 mV drop at 75 uA

* input level reference
xrefsrc ref PR vddi VDD sg13_lv_pmos w=8u l=2u $ PR unit, IREF does not follow the corner
xrefdiode ref ref VSS VSS sg13_lv_nmos w=0.9u l=4u $ near the zero-TC density, 0.48 to 0.57 V over corners

* level-shift current
xbatrep batdrain ref batsource VSS sg13_lv_nmos w=4u l=1u ng=4 $ four fingers of the input device, so (ref - VGS)/R tracks it. ICORE then sits 0.52 to 0.58 V, which keeps the core's dip near 9 MHz above -3 dB when slow and cold
xbatres batsource VSS VSS rppd w=0.5u l=390u $ 200 kOhm, equal to the shift resistor
xbatpd batdrain batdrain vddi VDD sg13_lv_pmos w=4u l=1u
xbatpc batmirror batdrain vddi VDD sg13_lv_pmos w=4u l=1u
xbatnd batmirror batmirror VSS VSS sg13_lv_nmos w=1u l=2u
xbatsink gate batmirror VSS VSS sg13_lv_nmos w=1u l=2u $ long, its output conductance steals signal from ICORE

* level shift, ICORE sits at ref while the mirror gate sits one VGS up from ground
xshiftres ICORE gate VSS rppd w=0.5u l=390u
xshiftcap ICORE gate cap_cmim w=36.5u l=36.5u $ 2 pF, 30 times the gate load, bypasses the shift above 400 kHz

* local PMOS cascode gate
xpcasres vddi pcastop VSS rppd w=0.5u l=480u $ 0.25 V at 1 uA, the PB mirrors' drains, so OUT reaches VDD - 0.35 V
xpcasdiode pcas pcas pcastop VDD sg13_lv_pmos w=2u l=0.13u $ one finger of the cascodes at their density
xpcassink pcas NB VSS VSS sg13_lv_nmos w=0.4u l=2u

* input branch
xfixsrc fixdrain PB vddi VDD sg13_lv_pmos w=24u l=2u ng=15 $ 15 uA for the mirror and the shift current, the servo takes up the rest
xfixcas ICORE pcas fixdrain VDD sg13_lv_pmos w=30u l=0.13u ng=15
xincas ICORE reg0 drain0 VSS sg13_lv_nmos w=18u l=0.25u ng=15 $ weak inversion; L = 0.25u keeps DIBL off the copies
xin drain0 gate VSS VSS sg13_lv_nmos w=15u l=1u ng=15 $ 15 uA, gm/ID 18 at L = 1u (tt table): 3.7 kOhm input; 15 um2 a copy. Larger copies load the gate and deepen the core's dip near 9 MHz when slow and cold

* input cascode regulator, VGS of amp0 less VSG of shift0 sets the drain
xshift0src shift0 PB vddi VDD sg13_lv_pmos w=1.6u l=2u
xshift0 VSS drain0 shift0 shift0 sg13_lv_pmos w=20u l=0.5u $ own n-well, weak inversion, VSG tracks the VGS of amp0
xamp0load reg0 PB vddi VDD sg13_lv_pmos w=1.6u l=2u
xamp0 reg0 shift0 VSS VSS sg13_lv_nmos w=0.2u l=0.13u $ 5 uA/um, so that drain0 sits 0.15 to 0.17 V over corners

* OUT sink, regulated cascode
xout drain1 gate VSS VSS sg13_lv_nmos w=15u l=1u ng=15
xoutcas OUT reg1 drain1 VSS sg13_lv_nmos w=18u l=0.25u ng=15
xshift1src shift1 PB vddi VDD sg13_lv_pmos w=1.6u l=2u
xshift1 VSS drain1 shift1 shift1 sg13_lv_pmos w=20u l=0.5u
xamp1load reg1 PB vddi VDD sg13_lv_pmos w=1.6u l=2u
xamp1 reg1 shift1 VSS VSS sg13_lv_nmos w=0.2u l=0.13u

* OUT source
xoutsrc outdrain PB vddi VDD sg13_lv_pmos w=24u l=2u ng=15 $ fifteen fingers of the sense reference
xoutsrccas OUT pcas outdrain VDD sg13_lv_pmos w=30u l=0.13u ng=15 $ weak inversion, 0.1 V of VSD

* IDET copy
xdet drain2 gate VSS VSS sg13_lv_nmos w=15u l=1u ng=15
xdetcas IDET reg0 drain2 VSS sg13_lv_nmos w=18u l=0.25u ng=15
xdetsrc detdrain PB vddi VDD sg13_lv_pmos w=24u l=2u ng=15
xdetsrccas IDET pcas detdrain VDD sg13_lv_pmos w=30u l=0.13u ng=15

* servo sense, a twin of the IDET copy
* It is drawn interleaved with the IDET copy. A smaller sense copy leaves its
* mismatch, scaled up to 15 uA, at IDET as DC.
xsense drain3 gate VSS VSS sg13_lv_nmos w=15u l=1u ng=15
xsensecas sense reg0 drain3 VSS sg13_lv_nmos w=18u l=0.25u ng=15
xsenseref sensedrain PB vddi VDD sg13_lv_pmos w=24u l=2u ng=15
xsenserefcas sense pcas sensedrain VDD sg13_lv_pmos w=30u l=0.13u ng=15

* servo integrator
xservosrc servoref PB vddi VDD sg13_lv_pmos w=8u l=2u
xservodiode servoref servoref VSS VSS sg13_lv_nmos w=2u l=8u $ strong inversion, 0.53 V, centres the sense node
* Half of the capacitor returns to vddi, which rises from ground at wake-up and lifts the
* sense node to about VDD/2. Charged by the copies alone, it took 7 us.
xservocapa sense VSS cap_cmim w=86u l=86u $ 2 x 11 pF: unity gain at 100 kHz with the 14 uS pair, 18 mV of ripple at 5 uA
xservocapb sense vddi cap_cmim w=86u l=86u
xservoreset sense ENB servoref VSS sg13_lv_nmos w=1u l=0.13u

* servo steering pair, mirror load so that only the difference reaches ICORE
xsteerdiode steerload steerload vddi VDD sg13_lv_pmos w=8u l=1u
xsteercopy steercopy steerload vddi VDD sg13_lv_pmos w=8u l=1u
xsteercas ICORE pcas steercopy VDD sg13_lv_pmos w=10u l=0.13u ng=5
xsteerup steerload sense steera VSS sg13_lv_nmos w=5u l=0.5u
xsteerdown ICORE servoref steerb VSS sg13_lv_nmos w=5u l=0.5u
xsteerres steera steerb VSS rppd w=0.5u l=232u $ 120 kOhm, 14 uS and +-3.5 uA for +-0.25 V; a stronger pair deepens the core's dip near 9 MHz at maximum gain when slow and cold
xtaila steera NB VSS VSS sg13_lv_nmos w=2u l=2u $ NB unit
xtailb steerb NB VSS VSS sg13_lv_nmos w=2u l=2u

* power-down clamps
xvddioff vddi ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ empties vddi, so that it steps up at wake-up
xgateoff gate ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xreg0off reg0 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xreg1off reg1 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends agc_buffer
