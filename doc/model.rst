Behavioural model
=================

``model/agc.va`` is a Verilog-A model of the whole macro, with the macro's
pins (VDD, VSS, EN, IN, VCM, IREF, OUT). It is compiled with OpenVAF and runs
in ngspice as an OSDI device. Its parameters are fitted at each corner to
block simulations of that corner, so the model describes the drawn core and
the schematic blocks as they are, not as they were planned. It runs the loop
about a thousand times faster than the transistors, which is what the long
sweeps below need.

Equations
---------

The model is written in continuous time only, with every state as an
internal node and ``ddt``. Currents inside the model are in uA.

The input sits at ``vcm`` behind ``rin``, and IREF sits at ``viref`` behind
``riref``. Io is ``io_ratio`` times the IREF pin current, and the control
is x = 2·(ICTL - Io)/Io.

The core and buffer give OUT = G(x)·s(u) through one pole, where u is the
current into IN:

* G(x) = law0 + law1·x + law2·x² + law3·x³ + law4·x⁴, the fitted gain law
  from IN to OUT. The ideal core with the halved input would give
  0.5·T4(x).
* s(u) = t + c2(x)·t² with t = tanh(u·√k)/√k, the static nonlinearity.
  c2(x) and ln k(x) are quadratics in x. k sets the compression, and
  k = -3·c3 of the cubic that it replaces.
* The pole's time constant is tau0 + tau1·G(x), so the bandwidth falls as
  the gain rises.

The detector takes kcopy times OUT, rectifies it in full wave (a smooth
absolute value) and filters it with a gain kdet and a pole pdet (rad/s), so
that IAVG = kdet·2/π·peak once settled.

The integrator compares IAVG with balance·IREF. The error passes a first-order
lag err_lag and a limit e/(1 + |e/L|⁸)^(1/8) with L = err_limit·IREF, which
is close to a hard clip at L, and the state moves at that times a rate that
goes from wi_down at one IREF of negative error to wi_up at one IREF of
positive error. The rate is blended rather than switched at zero error,
because a switch would rectify the detector's ripple into an offset. ICTL is
the state clamped to clamp_low·Io and clamp_high·Io. The state itself may
travel overrun_low·Io and overrun_high·Io past the clamps before its catch
holds it, so the loop leaves a clamp only after the state has come back.

EN is delayed by t_wake, the bias start-up. While EN is low the state is
pulled to its top catch (maximum gain), the detector output is held at zero
and OUT carries no current.

The instance parameter ``ictl_force`` (A) holds ICTL at a given current and
opens the loop. The model bench uses it to check the gain law.

Fit
---

The model bench (``model`` in signoff/agc.toml, ``python3 -m
agc.model_bench``) runs three block benches from benches/model/ at the
corner, through the corner's header and netlist, so the core is the one
extracted from the drawn layout:

==========  ===================================================================
Bench       Contents
==========  ===================================================================
core        bias block, extracted core and buffer, IDET held at 0.55 V, OUT
            into 1 kΩ and 2 pF. One transient: ICTL in 17 steps of 0.1·Io
            from 0.8 to 2.4·Io, each 0.75 us, with 0.3 uA at 2 MHz and
            0.1 uA at 10 MHz, then a 2 MHz tone at 0.5, 1, 2 and 3 times the
            mid-span input of x = 0, 1.2 and 2.4 (10, 3.16 and 1 uA)
detector    bias block and detector. A 5 uA tone for the gain, then unipolar
            steps of 3.18 and 9.55 uA for the pole
integrator  bias block and integrator with a detector stand-in. DC sweeps
            for the balance point and for the error current into the held
            capacitor, a transient with EN rising and IAVG at 0, 10 and 0
            times IREF for the clamps, the catches and the wake-up time, and
            a transient from the balance at 1.6·Io with one IREF of error
            down for 1 us and then up, for the rates and the error's lag
==========  ===================================================================

Each tone is taken from the last 0.5 us of its step by a least-squares fit
that includes an offset and a slope, because the buffer's DC servo drifts
after each change of ICTL. The fit then proceeds as follows:

#. The pole's time constant at each ICTL step is the one pole that gives the
   measured ratio of the 10 MHz and 2 MHz gains, and zero where there is no
   roll-off. The 2 MHz gain, with that pole divided out, gives the DC gain.
#. G(x) is a least-squares fit of the DC gain with relative weights, on the
   9 even steps only (x = -0.4, 0, 0.4 to 2.8). tau0 and tau1 are a line
   through the same steps.
#. The harmonics of each amplitude step are referred to the input through
   G(x). c2 comes from the second harmonic of all but the largest
   amplitude, and k from the third harmonic of the two largest. Note that
   the core's second harmonic is mostly in quadrature with a static square
   law, so c2 gives its size but not its phase.
#. kcopy is the ratio of IDET to OUT over the amplitude steps, kdet the
   detector's mean output over 2/π of the tone's peak, and pdet the inverse
   of the step's 63% time.
#. The integrator's error limit is the error current's saturated value over
   its slope between IAVG = 0 and 2·IREF. wi_down and wi_up are the slopes
   of ICTL before and after the error's reversal, and err_lag is the lag
   that explains the gap between the two straight ramps at the reversal.
   The rate at 9·IREF is printed as a check of the limit.
#. The clamp lets go late and ICTL then jumps onto its ramp, so each
   overrun is the ramp after the clamp drawn back to the clamp, less the
   delay that the lag and the limit give the model. t_wake is the time that
   ICTL takes to reach half its top clamp after EN rises.

The bench then compiles the model, runs it with ICTL held at all 17 control
currents of the core run, and prints ``law_error_db``, the largest
difference at 2 MHz between the model and the transistors on the 8 odd
steps, which the fit did not use. It also closes the model's own loop at
mid-span (3.162 uA, 2 MHz, enabled at 0.2 us) and prints its settled output
``settled_ua`` over 27 to 30 us, and its THD. The loop is still moving at
14 us at ss_cold, where the transistor benches take their window, so the
model's own level is taken later. A failed simulation, a missing
table or a fit that cannot be made ends the bench with an error.

The fitted parameters of a run are in ``model_params.inc`` of its folder
(build/signoff/agc/spec/model/CORNER under ``signoff run``), beside the
compiled ``agc.osdi``.

Results
-------

The figures below come from the model bench as ``make model-sweeps`` ran it
(``signoff sim signoff/agc.toml model --corner CORNER``, one corner at a
time) at commit 94abcb5, with the core extracted from its drawn layout and
the other blocks as schematics. CPU is that of ngspice and OpenVAF inside
the bench, which prints it.

=======  ==============  ===================  =============  ========  =========
Corner   law_error_db    error on the fitted  settled_ua     THD (%)   CPU (s)
         (limit 0.5 dB)  steps (dB)           (4.21 to 5.94)
=======  ==============  ===================  =============  ========  =========
tt       0.038           0.047                4.90           0.97      89
ss_cold  0.049           0.062                4.88           2.20      95
ff_hot   0.078           0.058                4.89           1.22      78
=======  ==============  ===================  =============  ========  =========

At tt the model's loop was run beside the transistor benches (``signoff sim
signoff/agc.toml amplitude --corner tt --at iin_pk=3.162e-6``, ``step`` and
``enable``, each run once with the extracted core), with the benches' own
timelines and windows, at commit 94abcb5. The table is
doc/model/compare_tt.csv, which ``make model-compare`` writes.

==========================================  ===========  ======
Figure at tt                                Transistors  Model
==========================================  ===========  ======
settled output at mid-span (dB re 5 uA)     -0.074       -0.168
THD at mid-span (%)                         0.82         0.97
1 to 10 uA step, settling to 1 dB (us)      3.0          2.75
1 to 10 uA step, overshoot (dB)             0.0002       0.0000
10 to 1 uA release to 1 dB (us)             8.0          7.4
enable to within 1 dB at mid-span (us)      5.0          4.25
==========================================  ===========  ======

The model's THD at mid-span is within a factor of 1.5 of the transistors',
so amplitude.csv carries the model's THD against input. Settling times are
read on a grid of a quarter period (0.125 us). The model does not describe
the small dip of ICTL against the error's first step, nor the late release
of a clamp, which the transistors show as a jump of 0.1 to 0.5·Io onto the
ramp.

Long sweeps
-----------

``make model-sweeps`` runs the model bench at tt, ss_cold and ff_hot and
then sweeps the fitted model at each corner. It writes the tables below and
a plot into doc/model. Every table names its commit and its source.

=====================  ========================================================
File                   Contents
=====================  ========================================================
amplitude.csv          settled output and THD against input, 0.3 to 30 uA peak
                       in 1 dB steps
amplitude.png          the settled output of amplitude.csv
steps.csv              settling to within 1 dB, overshoot and final level for
                       every step up and down between 1, 3.16 and 10 uA
enable.csv             enable to within 1 dB of final against input, 1 to
                       10 uA in 2 dB steps
compare_tt.csv         the model's loop against the transistor benches at tt
                       (``make model-compare``)
=====================  ========================================================
