Architecture
============

The AGC macro is a current-mode gain control loop on IHP SG13G2 sg13_lv devices
and one 1.08 to 1.32 V rail. A linear-in-dB gain core amplifies the mixer's
output current by T4(x) = 1 + x + x²/2 + x³/6 + x⁴/24, the fourth-order Taylor
series of e^x, built from four cascaded four-quadrant multipliers of NMOS
square-law cells. A current buffer removes the core's DC, drives OUT and hands a
copy to a full-wave peak detector. A current-mode integrator compares the
detected level with IREF and sets the core's control current. A self-biased
generator biases every block, and EN powers the macro down.

::

            VCM <-------------------+
                                    |
  IN ----> agc_core ---ICORE---> agc_buffer ----> OUT
 (Norton)    ^   gain core           | IDET (copy)
             | ICTL                  v
        agc_integrator <--IAVG-- agc_detector
             ^
            IREF              EN --> agc_bias --> every block

Pins
----

======  =========  ==============================================================
Pin     Direction  Description
======  =========  ==============================================================
VDD     supply     1.08 to 1.32 V
VSS     supply     ground
EN      input      CMOS level. High enables. Low powers the macro down and
                   presets maximum gain
IN      input      signal current from the mixer, 1 to 10 uA peak, into a
                   low-impedance node that sits at VCM
VCM     output     quiescent voltage of IN for the mixer's output common mode.
                   It carries no signal current and drives at most 1 uA
IREF    input      reference current into the pin. 3.18 uA sets a 5 uA peak
                   output. IREF may keep flowing while EN is low. While EN
                   is low the pin still sinks the reference to VSS. The
                   power-down current counts VDD alone
OUT     output     output current into the channel filter, whose input holds
                   OUT between 0.4 V and VDD - 0.4 V
======  =========  ==============================================================

Block ports
-----------

Every block is one subcircuit in ``cells/``. Each takes the full set of bias
lines, in this order, even where it uses only some of them.

==============  ================================================================
Cell            Ports
==============  ================================================================
agc_bias        VDD VSS EN IREF NB PB NC PC NR PR ENI ENB
agc_core        VDD VSS IN VCM ICTL ICORE NB PB NC PC NR PR ENI ENB
agc_buffer      VDD VSS ICORE OUT IDET NB PB NC PC NR PR ENI ENB
agc_detector    VDD VSS IDET IAVG NB PB NC PC NR PR ENI ENB
agc_integrator  VDD VSS IAVG ICTL NB PB NC PC NR PR ENI ENB
agc_top         VDD VSS EN IN VCM IREF OUT
==============  ================================================================

Bias lines
----------

The bias lines are gate voltages. A block copies a current by repeating the
unit device on the line, with m= on the kit's transistor or with fingers of
the unit's width (ng). A single wider finger is not a copy, because the kit's
current per micrometre changes by 10 to 50% with finger width (narrow-width
effects, and PSP is valid only up to 10 um a finger). A copy whose drain sits
at another voltage than its diode is cascoded, because the drain sensitivity
is 0.15 to 0.35 per volt even at long channels. The master current IB comes
from a beta multiplier on an rppd resistor and follows process and
temperature. IREF lines carry copies of the pin current and do not, so the
currents that set the loop's time (the detector's state and level-shift
sources and the integrator's tail) are IREF copies.

====  =================================  =========================================
Line  Unit device                        Current in the unit at tt
====  =================================  =========================================
NB    sg13_lv_nmos w=2u l=2u, source VSS  IB = 5 uA
PB    sg13_lv_pmos w=8u l=2u, source VDD  IB = 5 uA
NR    sg13_lv_nmos w=2u l=2u, source VSS  IREF = 3.18 uA
PR    sg13_lv_pmos w=8u l=2u, source VDD  IREF = 3.18 uA
NC    NMOS cascode gate                  puts a unit-density NMOS mirror's drain
                                         about 0.1 V above its saturation voltage
PC    PMOS cascode gate                  the same for a unit-density PMOS mirror
ENI   buffered EN                        VDD when enabled
ENB   complement of ENI                  VDD in power-down
====  =================================  =========================================

In power-down NB, NR and NC sit at VSS, and PB, PR and PC at VDD, so that
every mirror is off. Each block switches off whatever the lines leave on.

Internal nets
-------------

Positive current flows in the direction given. The block named as holding a
node sets its voltage with a low-impedance input.

=====  ==============  ==============  ==========================================
Net    From            To              Meaning and node voltage
=====  ==============  ==============  ==========================================
ICORE  agc_core        agc_buffer      core output current, zero mean, push-pull
                                       from the core. The buffer holds the node
                                       between 0.45 and 0.60 V
IDET   agc_buffer      agc_detector    copy of OUT at 1:1. The detector holds
                                       the node between 0.45 and 0.65 V
IAVG   agc_detector    agc_integrator  filtered mean of the rectified IDET at
                                       1:1, so a 5 uA peak tone gives 3.18 uA.
                                       Sourced by the detector. The integrator
                                       holds the node between 0.3 and 0.6 V
ICTL   agc_integrator  agc_core        control current IC0 + Ic, sourced by the
                                       integrator. The core holds the node
                                       between 0.3 and 0.6 V
=====  ==============  ==============  ==========================================

Gain law and control window
---------------------------

The core computes ICORE = IN/2 · T4(x) with x = 2·Ic/Io. Io is the quiescent
current of each squaring device and equals 1.5·IREF (4.77 uA). IC0 equals Io.
The integrator clamps ICTL between 0.8·Io and 2.4·Io (3.82 and 11.45 uA), which
is x from -0.4 to +2.8, and EN low presets the top clamp. The settled loop sits
at x = 0 for 10 uA in, x = 1.16 for 3.16 uA and x = 2.40 for 1 uA.

A quadratic cell (M1 diode to VSS, M2 follower from VDD with its gate at VTOP,
M3 mirroring M1) gives I3 = Io + Ia/2 + Ia²/(16·Io) for an input Ia. Four cells
with inputs ±(Ix + Iy) and ±(Ix - Iy) make a multiplier with
Iout = Ix·Iy/(2·Io). With Iy = Ic one multiplier scales Ix by x/4, and the
series is evaluated in nested form:

  Iout = Iin + x·(Iin + x/2·(Iin + x/3·(Iin + x/4·Iin)))

which needs mirror weights of 4/3, 2 and 4.

Gain law with mismatch
----------------------

The law_mismatch row holds the gain law's departure from its own best-fit
line at x = 0, 1.16 and 2.40 within 1.0 dB in 30 samples. ``make shares``
runs the law_mc bench on the schematic with the kit's mismatch on one group
of devices at a time (mm_ok=0 on every other instance), 30 samples each at
tt, before Bm was raised. The nominal law spends 0.29, 0.41 and 0.26 dB at
the three points, and no group alone moves the error by more than 0.3 dB.

===============================  =======  ==========================  ==========
Group with mismatch              Devices  RMS error at the three       Worst
                                          points (dB)                  sample (dB)
===============================  =======  ==========================  ==========
squaring cells                   64       0.30, 0.43, 0.27             0.66
control copies B ± Ic            44       0.31, 0.45, 0.28             0.72
signal copies B + X              44       0.29, 0.41, 0.27             0.57
weight mirrors                   48       0.30, 0.44, 0.28             0.65
VTOP replica and IREF line       10       0.29, 0.42, 0.27             0.58
output mirror                    8        0.29, 0.41, 0.26             0.59
input follower and VCM replica   24       0.29, 0.41, 0.26             0.57
bias, buffer and detector        144      0.27, 0.38, 0.30             0.59
every device                     all      0.48, 0.64, 0.39             2.80
===============================  =======  ==========================  ==========

The 2.80 dB comes from one sample whose gain collapses at the top of the
window, and the shares do not add up to it. The cause is DC. At ICTL = 2.4·Io
the core's DC at ICORE has a sigma of 4.1 uA with every device mismatched,
against 2.1 uA at x = 0, and in that sample it reaches -8.4 uA. It first
empties the stage-1 subtraction node Z, then the output summing node S0, and
the buffer's servo runs into its rail. The DC shares at the top of the window
come from operating points of the same 30 samples with one group mismatched,
run with ngspice outside the project's scripts:

===============================  =======================================
Group with mismatch              Sigma of DC at ICORE, x = 0 / x = 2.8
===============================  =======================================
weight mirrors                   1.8 / 3.5 uA
VTOP replica and IREF line       0.2 / 2.3 uA
input follower and VCM replica   0.2 / 1.8 uA
signal copies B + X              0.5 / 1.5 uA
control copies B ± Ic            0.3 / 1.3 uA
squaring cells                   0.5 / 1.3 uA
output mirror                    0.3 / 0.3 uA
bias, buffer and detector        0.0 / 0.2 uA
===============================  =======================================

The weight mirrors carry the largest share. Their units are small (2.4u/0.5u
PMOS and 1.8u/1u NMOS) because they sit on the signal path, and larger units
cost the bandwidth at maximum gain. Bm, the bias of the stage-1 subtraction
node, was raised from 0.75 to 1.5·IREF so that Z no longer empties. The
Taylor weights 4/3, 2 and 4 are kept.

Drawn core
----------

``make layout`` draws agc_core with the gdstk script in ``layout/`` and writes
``build/gds/agc_core.gds``. The script reads every device, size and net from
``cells/agc_core.spice`` and its includes, so a resized device flows into the
drawing. Devices are the kit's PCells, made one at a time in KLayout. Multi-
finger and m= devices are drawn as single-finger units, which LVS merges.

* The three matched devices of each squaring cell (M1, M2 and M3 of cells A
  to D of one multiplier) form one common-centroid row, ABCDCD ABBDAC, with a
  dummy in the centre and one at each end. M4 sits beside the quad.
* Ratioed mirrors are interdigitated common-centroid: the weight mirrors of
  4/3, 2 and 4, the IREF (PR) family that sets Io, and the FB, VB and NI lines.
  A pytest test checks from the placement that each quad and each ratioed
  mirror shares its centroid.
* Every MOS row has a full-length ptap or ntap strip under it, and PMOS rows
  lie in an n-well.
* Each row has a channel above it with one Metal3 track per net, Metal2 stubs
  down to the terminals, and Metal4 spines between channels. The two MIM
  capacitors sit over the top rows.

``make kitrules`` measures two of the kit's rules on the drawn core with the
project's own script (``layout/kit_rules.py``): the largest distance from any
part of N+ Activ outside NWell to a substrate tie (LU.b, at most 20 um), and
the least space beside a wide line (0.22 um on Metal1 wider than 0.3 um and
0.24 um on Metal2 to 5 wider than 0.39 um over a run above 1 um, 0.6 um where
width and run pass 10 um, and 5 um on TopMetal2 wider than 5 um over a run
above 50 um). Notches within one merged shape are not measured.

Loop
----

Linearised in ln(Iout), the loop gain is L(s) = K/(s·(1 + s/pd)) with
K = 2·ωi·IREF/Io and damping ζ = ½·√(pd/K).

===================  ============================================================
Quantity             Target
===================  ============================================================
detector pole pd     5 Mrad/s (800 kHz), set by a bias current, linear within 10%
                     up to three times its target
integrator ωi        0.47 Mrad/s, so dICTL/dt = ωi·(IREF - IAVG). The error is
                     scaled by 1/8 into 20.1 pF
damping ζ            about 1.4 on transistors, where the core's law is 1.15
                     times steeper than e^x. pd and ωi are both gm/C from
                     copies of IREF, so the loop's time holds over corners
===================  ============================================================

Budgets
-------

========  ===================  =====================================================
Block     Supply current (tt)  Power-down leakage at ff, 85 C, 1.32 V
========  ===================  =====================================================
bias      60 uA                0.05 uA
core      550 uA               0.25 uA
buffer    100 uA               0.05 uA
detector  60 uA                0.05 uA
integr.   50 uA                0.05 uA
========  ===================  =====================================================

At ss, -20 C and 1.08 V every stack keeps 50 mV beyond saturation. Every
supply path holds a short-channel off device, or two in series, in power-down,
because long-channel devices have thresholds near 0.2 V and leak.
