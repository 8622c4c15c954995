* AGC full-wave peak detector

.subckt agc_detector VDD VSS IDET IAVG NB PB NC PC NR PR ENI ENB

* supply switch
xheader vddi ENB VDD VDD sg13_lv_pmos w=20u l=0.13u $ short channel, off device of every supply path

* input level reference
xrefsrc ref PR vddi VDD sg13_lv_pmos w=8u l=2u $ PR unit, IREF does not follow the corner
xrefdiode ref ref VSS VSS sg13_lv_nmos w=0.8u l=4u $ near the zero-TC density, 0.49 to 0.56 V over corners

* class-AB bias of the rectifier gates, replicas of the rectifier devices
xqsrcn ngate PB vddi VDD sg13_lv_pmos w=0.32u l=2u $ 0.2 uA, the quiescent current of each half
xqrepn ngate ngate ref VSS sg13_lv_nmos w=16u l=1u $ twin of rectn
xqrepp pgate pgate ref ref sg13_lv_pmos w=16u l=0.25u $ twin of rectp
xqsink pgate qline VSS VSS sg13_lv_nmos w=0.5u l=2u
xqlinesrc qline PB vddi VDD sg13_lv_pmos w=0.32u l=2u
xqline qline qline VSS VSS sg13_lv_nmos w=0.5u l=2u

* class-AB rectifier, negative half drawn straight from the filter input
xrectn login ngate IDET VSS sg13_lv_nmos w=16u l=1u $ weak inversion to 15 uA, low VT for gate headroom
xrectp postop pgate IDET IDET sg13_lv_pmos w=16u l=0.25u $ own n-well

* local NMOS cascode gate, mirror drains 0.12 V above ground
xnclsrc ncas PB vddi VDD sg13_lv_pmos w=1.6u l=2u
xncldiode ncas ncas nclow VSS sg13_lv_nmos w=48u l=6u $ density of the level-shift cascodes
xnclres nclow VSS VSS rppd w=0.5u l=233u $ 0.12 V at 1 uA

* positive-half mirror
* Its cascode gate is its own, 0.15 V of drain at 5 uA, because the shared
* one leaves the mirror in triode above a few uA.
xposbiassrc posbias PB vddi VDD sg13_lv_pmos w=8u l=2u
xposbiasdiode posbias posbias posbiaslow VSS sg13_lv_nmos w=40u l=1u ng=10
xposbiasres posbiaslow VSS VSS rppd w=0.5u l=58u $ 0.15 V at 5 uA
xposcas postop posbias poslow VSS sg13_lv_nmos w=40u l=1u ng=10
xposdiode poslow postop VSS VSS sg13_lv_nmos w=20u l=0.25u ng=10 $ VT high enough to clear its cascode near zero current
xposcopy poscopy postop VSS VSS sg13_lv_nmos w=20u l=0.25u ng=10
xposcopycas login posbias poscopy VSS sg13_lv_nmos w=40u l=1u ng=10

* local PMOS cascode gate for the filter input and output
xpcasres vddi pcastop VSS rppd w=0.5u l=175u $ 0.09 V at 1 uA, all that login leaves at ff, 85 C
xpcasdiode pcas pcas pcastop VDD sg13_lv_pmos w=4u l=1u
xpcassink pcas NB VSS VSS sg13_lv_nmos w=0.4u l=2u

* log-domain low-pass, pole = I0/(n UT C)
* The gain is the ratio of the level-shift current to the state current, so
* both come from matched PB copies whose drains sit one log-device VSG down.
xlogin loginlow login vddi VDD sg13_lv_pmos w=60u l=0.13u ng=15 $ weak inversion to 15 uA; short channel for the highest VT
xlogincas login pcas loginlow VDD sg13_lv_pmos w=60u l=1u ng=15
xlogcomp login PB vddi VDD sg13_lv_pmos w=0.8u l=2u $ returns the level-shift current, so login carries |IDET| alone
xlevel shift shift login login sg13_lv_pmos w=20u l=1u $ own n-well, weak inversion at I0 = 0.57 uA
xfollow followlow shift state state sg13_lv_pmos w=20u l=1u $ twin of level
* follower cascode, holds the follower drain near shift so that the two
* devices of the pair see the same VSD
xfollowcas VSS followgate followlow followlow sg13_lv_pmos w=20u l=1u
xfollowsf vddi shift followgate VSS sg13_lv_nmos w=1u l=0.13u
xfollowsink followgate line VSS VSS sg13_lv_nmos w=4u l=0.13u
xstatesrc state PB vddi VDD sg13_lv_pmos w=0.8u l=2u $ I0
xstatecap state VDD cap_cmim w=44.7u l=44.7u $ 3 pF: 5 Mrad/s at I0 = 0.57 uA, n UT = 38 mV
* Empty the filter in power-down. Left charged, the state node wakes near ground,
* IAVG starts at its maximum and I0 alone takes about 3 us to recharge it. The
* follower cascode is held off meanwhile, because the follower's source is the
* state node and would otherwise pass the preset current to ground.
xstatepreset state ENI VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xfollowoff followgate ENI VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* level-shift sink, a mirror of that copy
xlinesrc lineref PB vddi VDD sg13_lv_pmos w=0.8u l=2u
xlinecg line shift lineref lineref sg13_lv_pmos w=20u l=1u
xlinecas line ncas linelow VSS sg13_lv_nmos w=24u l=6u
xlinediode linelow line VSS VSS sg13_lv_nmos w=4u l=0.13u $ short channel clears its cascode
xlevelcas shift ncas levellow VSS sg13_lv_nmos w=24u l=6u
xlevelsink levellow line VSS VSS sg13_lv_nmos w=4u l=0.13u

* output, sourced into the integrator
xavg avglow state vddi VDD sg13_lv_pmos w=60u l=0.13u ng=15 $ twin of login
xavgcas IAVG pcas avglow VDD sg13_lv_pmos w=60u l=1u ng=15
.ends agc_detector
