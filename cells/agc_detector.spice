* AGC full-wave peak detector

.subckt agc_detector VDD VSS IDET IAVG NB PB NC PC NR PR ENI ENB

* supply switch
xheader vddi ENB VDD VDD sg13_lv_pmos w=20u l=0.13u $ short channel, off device of every supply path

* input level reference
xrefsrc ref PR vddi VDD sg13_lv_pmos w=8u l=2u $ PR unit, IREF does not follow the corner
xrefdiode ref ref VSS VSS sg13_lv_nmos w=0.8u l=4u $ near the zero-TC density, 0.49 to 0.56 V over corners

* class-AB bias of the rectifier gates, replicas of the rectifier devices
* The quiescent current comes from PR, because its error at the target
* amplitude goes with its ratio to IREF.
xqsrcn ngate PR vddi VDD sg13_lv_pmos w=0.4u l=2u $ 0.2 uA, the quiescent current of each half
xqrepn ngate ngate ref VSS sg13_lv_nmos w=16u l=1u $ twin of rectn
xqrepp pgate pgate ref ref sg13_lv_pmos w=16u l=0.25u $ twin of rectp
xqsink pgate qline VSS VSS sg13_lv_nmos w=0.5u l=2u
xqlinesrc qline PR vddi VDD sg13_lv_pmos w=0.4u l=2u
xqline qline qline VSS VSS sg13_lv_nmos w=0.5u l=2u

* class-AB rectifier, negative half drawn straight from the filter input
xrectn login ngate IDET VSS sg13_lv_nmos w=16u l=1u $ weak inversion to 15 uA, low VT for gate headroom
xrectp postop pgate IDET IDET sg13_lv_pmos w=16u l=0.25u $ own n-well

* positive-half mirror
* Self-cascoded, so that the diode and the copy keep equal drains without a
* cascode bias. A diode under a separate cascode left no room at ff, 85 C.
* Larger devices slow the positive half against the negative one and put a
* 2 MHz ripple on IAVG.
xposdiode poslow postop VSS VSS sg13_lv_nmos w=2u l=4u $ 8 um2, 2% sigma on the copy
xposcas postop postop poslow VSS sg13_lv_nmos w=20u l=1u ng=4 $ 40 times the W/L of the diode
xposcopy poscopy postop VSS VSS sg13_lv_nmos w=2u l=4u
xposcopycas login postop poscopy VSS sg13_lv_nmos w=20u l=1u ng=4

* output cascode gate
* A replica of the log devices at about the target mean puts the output
* device's VSD near the input device's VSG at every corner.
xpcasrep pcastop pcastop vddi VDD sg13_lv_pmos w=40u l=0.5u ng=10 $ a third of xavg at 1 uA
xpcasdiode pcas pcas pcastop VDD sg13_lv_pmos w=40u l=1u ng=10 $ a third of xavgcas
xpcassink pcas NB VSS VSS sg13_lv_nmos w=0.4u l=2u

* local IREF line of the filter's sources
* The pole sets the loop's time, so I0 copies IREF, not IB, which falls to 0.67
* of typical at ss, -20 C. The line is the detector's own: on PR itself the
* rectified signal that the sources' gates pick up reached the core's Io and
* raised THD at tt from 0.81 to over 1%.
xlocalsink localfoot NR VSS VSS sg13_lv_nmos w=2u l=2u $ NR unit, IREF
xlocalcascode localline NC localfoot VSS sg13_lv_nmos w=2u l=2u $ holds the copy's drain near the NR diode's
xlocaldiode localline localline vddi VDD sg13_lv_pmos w=8u l=2u $ PR unit

* log-domain low-pass, pole = I0/(n UT C)
* The gain is the ratio of the level-shift current to the state current, so
* both come from matched copies whose drains sit one log-device VSG down.
* Half-micron log devices: 0.13 um ones spread their VT widely over corners and
* lose 10% per 0.1 V of VSD to DIBL.
xlogin login login vddi VDD sg13_lv_pmos w=120u l=0.5u ng=30 $ weak inversion to 15 uA, 60 um2 for 1% sigma
xlogcomp login localline vddi VDD sg13_lv_pmos w=6.9u l=10u $ returns the level-shift current, so login carries |IDET| alone
xlevel shift shift login login sg13_lv_pmos w=40u l=1u ng=8 $ own n-well, weak inversion at I0 = 0.56 uA
xfollow followlow shift state state sg13_lv_pmos w=40u l=1u ng=8 $ twin of level
* follower drain, held near shift by an NMOS follower from the input node
* Its VGS tracks the level device's VSG within 0.13 V over corners, so the pair
* sees about the same VSD. The sink is an NB unit, not a copy of the level-shift
* line: a drain node that hung from that line, or a PMOS cascode floating under
* the follower, left the macro's operating point at ss, -20 C to ngspice's
* transient fallback. IB is about 9 I0, so the follower can still pass the
* attack's current.
xfollowdrive vddi login followlow VSS sg13_lv_nmos w=8u l=2u $ gm/ID about 18 at 4.4 uA, VGS 0.33 V at tt with its body effect
xfollowsink followlow NB followoff VSS sg13_lv_nmos w=2u l=2u $ NB unit
xfollowoff followoff ENI VSS VSS sg13_lv_nmos w=2u l=0.13u $ off device of the state node's path
xstatesrc state localline vddi VDD sg13_lv_pmos w=6.9u l=10u $ I0 = 0.56 uA at IREF = 3.2 uA, 69 um2 for 0.4% sigma
xstatecap state VDD cap_cmim w=40u l=40u $ 2.4 pF and the log devices' gates: 5.7 Mrad/s at tt
* Empty the filter in power-down. Left charged, the state node wakes near ground,
* IAVG starts at its maximum and I0 alone takes about 3 us to recharge it. The
* follower's sink is switched off meanwhile, because the follower's source is the
* state node and would otherwise pass the preset current to ground.
xstatepreset state ENI VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* level-shift sink, a mirror of that copy
* Self-cascoded like the positive-half mirror, with large moderate-inversion
* bottoms, because this ratio sets the gain.
xlinesrc lineref localline vddi VDD sg13_lv_pmos w=6.9u l=10u
xlinecg line shift lineref lineref sg13_lv_pmos w=40u l=1u ng=8
* Start-up path around the common gate. After enable, xlogcomp charges shift
* toward login before the sink runs, which holds xlinecg off; the line's large
* gates then took over 10 us to start at ss, -20 C. It carries about 2% of the
* line current in operation, which still reaches the line.
xlinestart line pcas lineref VDD sg13_lv_pmos w=0.3u l=10u
xlinecas line line linelow VSS sg13_lv_nmos w=20u l=2u ng=4 $ long, so that its DIBL moves the bottom's drain little
xlinediode linelow line VSS VSS sg13_lv_nmos w=4u l=20u $ 80 um2 for 1% sigma, W/L 0.2 to lift its gate above the cascode
xlevelcas shift line levellow VSS sg13_lv_nmos w=20u l=2u ng=4
xlevelsink levellow line VSS VSS sg13_lv_nmos w=4u l=20u

* output, sourced into the integrator
xavg avglow state vddi VDD sg13_lv_pmos w=120u l=0.5u ng=30 $ twin of login
xavgcas IAVG pcas avglow VDD sg13_lv_pmos w=120u l=1u ng=30
.ends agc_detector
