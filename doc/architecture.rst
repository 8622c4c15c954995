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
                   output. IREF may keep flowing while EN is low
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
is 0.15 to 0.35 per volt even at long channels. The master
current IB comes from a beta multiplier on an rppd resistor and follows process
and temperature. IREF lines carry copies of the pin current and do not.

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
                     times steeper than e^x. pd and ωi are both gm/C from IB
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
