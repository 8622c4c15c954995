AGC macro datasheet
===================

What it is
----------

This macro is a current-mode automatic gain control for the baseband of a
duty-cycled, low-power receiver on IHP SG13G2. You place it between the mixer
and the channel filter. It takes a 1 to 10 uA peak signal current from the
mixer and delivers an output current held near 5 uA peak, and it settles a
20 dB step of its input within 5 us, so that gain acquisition does not set
your radio's on-time. It runs from one 1.08 to 1.32 V rail on sg13_lv devices
over -20 to 85 C, and EN powers it down.

The macro is analog only. EN drives transistor switches directly, and there
is no digital logic, so there is no logic bench, logic fault or place-and-
route flow for it.

How it works
------------

::

            VCM <-------------------+
                                    |
  IN ----> agc_core ---ICORE---> agc_buffer ----> OUT
 (Norton)    ^   gain core           | IDET (copy)
             | ICTL                  v
        agc_integrator <--IAVG-- agc_detector
             ^
            IREF              EN --> agc_bias --> every block

* The gain core is a linear-in-dB current-mode amplifier. Its gain is
  T4(x) = 1 + x + x²/2 + x³/6 + x⁴/24, the fourth-order Taylor series of e^x,
  with x = 2·Ic/Io set by the control current. Four cascaded four-quadrant
  multipliers of NMOS square-law cells evaluate the series in nested form,
  and low-voltage cascode mirrors with the weights 4/3, 2 and 4 sum its
  terms. The truncated series departs fastest at negative x, so the control
  window runs from x = -0.4 to +2.8.
* The current buffer removes the core's DC with a servo, drives OUT and
  hands a 1:1 copy (IDET) to the detector.
* The full-wave peak detector rectifies IDET in class AB and filters it in a
  log-domain low-pass, whose pole (about 800 kHz) sets the loop's time. The
  pole and the integrator's rate are both set by copies of IREF, so the
  loop's time holds over corners.
* The current-mode integrator compares the detected mean (IAVG) with IREF
  and moves the control current ICTL between its clamps of 0.8·Io and
  2.4·Io. Because the core's gain is linear in dB, the loop's gain and its
  settling are nearly independent of the input level.
* A self-biased beta-multiplier generator with a start-up branch biases
  every block. EN low switches every supply path off and presets the
  integrator to maximum gain, so that the loop acquires from the top.

The gain core is drawn (a gdstk script, 292.6 by 112.1 um, 32,800 um²) and
every figure of the core below comes from its extracted netlist. The other
four blocks are schematics.

.. image:: core_layout.png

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
VCM     output     quiescent voltage of IN, for your mixer's output common
                   mode. It carries no signal current and drives at most 1 uA
IREF    input      reference current into the pin. 3.2 uA at the pin sets a
                   5 uA peak output. IREF may keep flowing while EN is low.
                   While EN is low the pin still sinks the reference to VSS.
                   The power-down current counts VDD alone
OUT     output     output current into your channel filter, whose input must
                   hold OUT between 0.4 V and VDD - 0.4 V
======  =========  ==============================================================

Setting IREF
------------

The loop settles where the detector's mean output equals IREF. The detector
gives the full-wave mean of a tone, 2/π of its peak, so the settled output is

  OUT peak = (π/2) · IREF / kdet

where kdet is the detector's gain, 0.96 to 1.04 over the corners. 3.2 uA at
the pin gives 5.0 uA peak at tt. The benches feed IREF from a 3.226 uA source
with a 20 MΩ shunt and 10 pF to ground, so that 3.20 uA reaches the pin at tt
and ff_hot and 3.19 uA at ss_cold, where the pin sits near 0.70 V (the IREF
line's copy in the stability bench of the CI run named below, and a
transient of the step deck on commit 2c533a8 for the pin's voltage).

Io, the quiescent current of the squaring devices, is 1.5·IREF, and the
integrator's clamps are fractions of Io, so the gain law and its window
scale with IREF. So do the detector's pole and the integrator's rate, and
with them the loop's time. The master current of the other bias lines does
not. The macro was
simulated only with 3.2 uA at the pin. If you need another output level,
scale IREF by the same ratio and expect the input range, the bandwidth and
the loop's time to move with it; those have not been simulated here.

Operating conditions
--------------------

=========================  ===============================================
Supply                     1.08 to 1.32 V, one rail
Temperature                -20 to 85 C
Input                      1 to 10 uA peak from a Norton source, 2 MHz tone
                           in the benches, with 100 kΩ and 1 pF to VCM
Reference                  3.2 uA into IREF
Output load                the channel filter's input, held between 0.4 V
                           and VDD - 0.4 V; the benches use 1 kΩ to VDD/2
                           and 2 pF
Corners                    tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C,
                           worst-case passives) and ff_hot (ff, 1.32 V,
                           85 C, best-case passives); the core's rows also
                           at -20 and 85 C at each corner
=========================  ===============================================

Electrical characteristics
--------------------------

Each figure below comes from ``signoff run signoff/agc.toml`` in ``.ci/run``
on a fresh clone of commit 70b6994, at the three corners. "Extracted" means
the gain core's netlist extracted from its layout with the other blocks as
schematics; "model" means the Verilog-A model fitted in the same run. Min and
max are over the corners (and over -20 and 85 C for the core's rows); typ is
tt. Where one figure is given at one corner only, the limit names that corner.

=============================================  ==========  =========  =======  ==========  =====  =========
Parameter                                      Limit       Min        Typ      Max         Unit   Source
=============================================  ==========  =========  =======  ==========  =====  =========
Gain range within 1.0 dB of a line in dB (a)   >= 24       32.5       32.8     35.4        dB     extracted
Gain range within 0.5 dB (stretch) (a)         >= 30       26.0       27.3     31.8        dB     extracted
-3 dB bandwidth at maximum gain                >= 10       11.6       11.7     16.1        MHz    extracted
Law error with mismatch, 30 samples at tt (b)  <= 1.0                          0.47        dB     extracted
Settled output re 5 uA, 1 to 10 uA in          ±1.4        -0.38      -0.08    +0.10       dB     extracted
Settled output at mid-span, tt                 ±0.1                   -0.081               dB     extracted
Settled output, 10 mismatch samples at tt      ±1.4        -1.16               +0.88       dB     extracted
THD at mid-span, tt (stretch)                  < 1                    0.82                 %      extracted
Supply current while settled, 1.2 V, tt        <= 1.0      0.75       0.75     0.78        mA     extracted
Enable to within 1 dB, mid-span                <= 10       4.75       5.0      6.75        us     extracted
Settling after a 1 to 10 uA step               <= 5        3.0        3.0      4.25        us     extracted
Overshoot after that step                      <= 1.0      0.0000     0.0002   0.013       dB     extracted
Power-down current into VDD, ff, 85 C, 1.32 V  <= 1                            0.31        uA     extracted
Start-up after a supply ramp (c)               <= 5        0          0.57     1.01        us     extracted
Phase margin of the local loops                >= 45       66.0       68.7                 deg    extracted
Gain of the loops that stay below 1            <= 0.7                 0.53     0.54               extracted
VCM replica's loop gain at 1 kHz               >= 5        7.6        9.2      11.1               extracted
Swing of VCM while settled                     <= 10       0.7                 5.6         mV     extracted
Current into IN against the source's setting   ±0.2        -0.09               -0.03       dB     extracted
IDET's DC with mismatch, 3 sigma, tt           <= 0.3                 2.49                 uA     extracted
Detector gain at 3x against 1x                 ±10         -4.8       -2.1     -0.4        %      schematic
Integrator gm spread over the window           <= 10       7.0        9.1      9.1         %      schematic
Integrator current sources' spare              >= 50       62         91       91          mV     schematic
VTOP source's spare beyond saturation          >= 50       126        327      565         mV     extracted
Model against transistors, gain law            <= 0.5      0.038      0.038    0.079       dB     model
Model's own settled output at mid-span         4.21-5.94   4.88       4.90     4.90        uA     model
=============================================  ==========  =========  =======  ==========  =====  =========

(a) The core's range over a forced control sweep of ICTL from 0.2 to
2.8·Io. The loop reaches only the gains between the integrator's clamps.

(b) At x = 0, 1.16 and 2.4, against each sample's least-squares line over
x = -0.4 to 2.8. The error is larger at the ends of the window, which this
figure does not include.

(c) From the ramp's end to the master current's first rise through half its
final value, and 0 where it is already past that. It is not the time for
the bias lines to settle, which is longer.

Missed rows, as the last run printed them: IDET's DC with mismatch (2.49 uA
against 0.3 uA, 3 sigma), which stands in signoff/pending with its reason,
and the 0.5 dB gain range, a stretch row, which gates nothing.

Curves
------

Gain law over the corners, extracted core loaded by the buffer:

.. image:: law.png

Response at maximum gain (x = 2.8), extracted core:

.. image:: bandwidth.png

Settled output against input: the model's sweep at each corner (lines) with
the transistor runs (points):

.. image:: amplitude.png

Input steps from 1 to 10 uA peak and back, at tt:

.. image:: step_tt.png

Enable with a mid-span tone, at tt:

.. image:: enable_tt.png

The curves were drawn by scripts/plots.py (the commands of ``make plots``)
from that CI run's folder, and the amplitude plot's lines from the model
sweep of ``make model-sweeps``.

The model
---------

A Verilog-A model of the macro (``model/agc.va``, compiled with OpenVAF)
runs the loop about a thousand times faster than the transistors. It has
the macro's pins and reads like its equations: the fitted gain law G(x), a
static compression in the input, a pole that follows the gain, the full-wave
detector with its gain and pole, the integrator with its rates, limit and
clamps, and the preset on EN. Its parameters are fitted at each corner, in
CI, to block simulations of that corner with the extracted core (the model
bench). doc/model.rst describes its equations and its fit, and holds the
long sweeps: settled output and THD against input from 0.3 to 30 uA, every
step between 1, 3.16 and 10 uA, and enable time against input.

At tt the model's loop was compared with the transistor benches on the
mid-span settled level, the 1 to 10 uA step and THD at mid-span (``make
model-compare`` at commit 94abcb5, extracted core):

=========================================  ===========  ======
Figure at tt                               Transistors  Model
=========================================  ===========  ======
Settled output at mid-span (dB re 5 uA)    -0.074       -0.168
THD at mid-span (%)                        0.82         0.97
1 to 10 uA step, settling to 1 dB (us)     3.0          2.75
1 to 10 uA step, overshoot (dB)            0.0002       0.0000
=========================================  ===========  ======

The long sweeps in doc/model (``make model-sweeps``) were run at the same
commit; the amplitude plot above carries their settled output.

What changed from the original
------------------------------

The design that this macro starts from (the master's thesis "Linear-in-dB
current mode CMOS variable gain amplifier using pseudo-exponential
function", chapters 3 and 4) ran from ±1 V in a 0.5 um process with 5 uA
bias. One 1.2 V rail that may fall to 1.08 V changes three things.

Channel lengths
   A 0.13 um sg13_lv device is far from square-law: velocity saturation and
   mobility degradation bend its drain current toward linear in VGS, which
   is exactly the error of the multiplier's square law (the thesis's
   mobility-degradation term, chapter 3.3.2). The squaring devices are
   5u/3u, whose overdrive near 0.1 V at Io keeps them in moderate inversion
   where the long-channel law holds within the gain-law budget (gm/ID 14 at
   L = 3 um in the project's tables). The unit mirrors are 2 um long for a
   drain sensitivity that cascodes can cover, the short devices (0.13 um)
   are only switches, and the cascodes are 0.5 to 2 um so that DIBL does not
   pass to the mirror below.

Stack heights
   In the original multiplier (the four-quadrant multiplier paper appended
   to the thesis) each quadratic cell stacks two diode-connected devices
   between the rails, so its quiescent current K·b², with
   b = (VDD - VSS - 2·VT)/2, is set by the supplies, which must exceed twice
   the threshold. Here the
   cell's M1 is a diode to VSS and M2 a follower whose gate is VTOP, made by
   a replica cell that carries Io = 1.5·IREF. Io then follows IREF rather
   than the rail, and the stack under VTOP is one VGS and one saturation
   voltage of M2, with VTOP's source above it. Every stack was sized to keep
   50 mV beyond saturation at ss, -20 C and 1.08 V. In the CI run the VTOP
   source keeps 126 mV there and the integrator's current sources 62 mV
   (both limits 50 mV).

Mirror topology
   The original subtracts currents in the multiplier with stacked cascode
   mirrors (chapter 3.3), whose input needs two gate-source voltages, and
   its current buffer is a regulated-cascode mirror (chapter 4.3). Two
   stacked gate-source voltages do not fit under 1.08 V at ss, -20 C with a
   device above them. The cascoded mirrors here are low-voltage (high-swing)
   cascodes, the form of the thesis's appendix A, with their cascode gates
   from the shared NC and PC lines, which put each mirror's drain about 0.1 V
   above its saturation voltage; the detector, where no line fits, uses
   self-cascoded mirrors. The buffer keeps the original's regulated cascode,
   with its regulator's input level-shifted so that the mirror's drain sits
   0.15 to 0.17 V above ground over the corners. A copy is a repeat of the unit device, never a
   wider single finger, because the kit's current per micrometre changes by
   10 to 50% with finger width.

Open items
----------

These rows of the specification and of the project are not met, or not
built, and stand in signoff/pending with their best figures:

* IDET's DC with mismatch: 2.49 uA, 3 sigma at tt (aim 0.3 uA), after
  three recorded attempts. At tt the settled amplitude with mismatch stays
  within ±1.4 dB. At ss_cold a 1 uA input with mismatch can settle more
  than 1.4 dB low.

At the crossings of the ranges (doc/crossings.rst, commit 94abcb5, extracted
core) every binding row is met, and the 1 to 10 uA step settles within
4.5 us at all 24 crossings of process, temperature, supply and passives.

The stretch row of a 30 dB range within 0.5 dB of a line is missed (26.0 dB
at its worst, ff_hot, 85 C); a stretch row gates nothing.
