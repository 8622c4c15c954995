Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and who read only the requirements and the plan. Each fault below was shown
with a failing case. The table gives the fix and the run that covers it, with
the figure of that run on the schematic. Runs named ``run`` are
``signoff run signoff/agc.toml``, and runs named ``sim`` are
``signoff sim signoff/agc.toml BENCH --corner C``.

Faults in the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - R1
     - Io from the beta multiplier falls to 0.64 of typical at ss, -20 C, the
       damping falls to 0.8, and a linear detector drives the integrator with
       9·IREF after the 20 dB step. The output undershoots by 2.0 to 2.5 dB
       when cold, and by 1.2 dB at ζ = 1 even at typical.
     - serious
     - Io and IC0 are copies of IREF, and the detector pole and the
       integrator both take gm/C from the master current, so the damping
       holds over corners. The loop equations were stepped before the loop
       was closed on transistors. On transistors the core's law is 1.15 times
       steeper than e^x and the detector reads 5% high, which raised the loop
       gain, so the integrator capacitor was enlarged from 14.4 to 20.1 pF
       (ζ about 1.4).
     - ``make loop`` (model): 20 dB step settles in 1.25 us with 0.00 dB of
       undershoot at ζ = 1.2, 1.75 us at 0.8 times the speed, 0.92 dB of
       undershoot at ζ = 1.0. step bench, ``run``: see the README's table.
   * - R2
     - Squaring-cell mismatch leaves several microamperes of DC at the core
       output. The full-wave mean is never below that DC, so a die whose
       offset exceeds IREF sits at the lower clamp.
     - serious
     - A DC servo of about 100 kHz in the buffer removes DC at its input. The
       amplitude bench prints the DC at OUT.
     - amplitude_mismatch, ``run``: still open. The buffer's output copies and
       the detector's gain-setting copies are small and mismatch by several
       percent, so some samples settle more than 1.4 dB off target. Listed in
       signoff/pending.
   * - R3
     - The capacitor of a 9.45 uS integrator on 15 pF must swing 0.6 to
       1.1 V, but only about 0.32 V is available at ss, -20 C, 1.08 V.
     - serious
     - The error is scaled by 1/8 into the capacitor, gm is about 76 uS, and
       the capacitor swings about 0.1 V over the window.
     - integrator bench, ``run``: gm spread and saturation margin over the
       whole clamp window at every corner (rows integrator_gm and
       integrator_headroom).
   * - R4
     - A 3 pF detector filter at 9.6 uS holds 0.33 V at its target and heads
       for 3.3 V after a 20 dB step, so it clips and the attack slows to 5.8
       to 7.8 us.
     - serious
     - A log-domain filter whose pole is set by a bias current (0.57 uA into
       3 pF), linear to three times its target. Its state is emptied in
       power-down, so it wakes at zero output.
     - detector bench, ``run``: tone steps of 0.32, 1, 3 and 10 times the
       target (row detector_linearity).
   * - R5
     - The bench returned the whole Norton source to VCM, which is rated for
       1 uA.
     - serious
     - The source runs from IN to VSS, and only its 100 kΩ and 1 pF shunt
       returns to VCM.
     - amplitude and step benches, ``run``: VCM swing and the current into
       IN against the source setting (rows vcm_swing and input_current).
   * - R6
     - A cell feedthrough of δ weighted by 4 adds 8δ where T4 = 0.5, and
       small squaring devices fail the 1.0 dB law_mismatch row.
     - serious
     - The input is halved, so the loop works at T4 of 1 or more, and each
       squaring device has 15 um² of gate.
     - mult_mc, 30 samples, ``run``: feedthrough σ 1.24% (row
       mult_feedthrough, limit 1.5%). law_mc, 30 samples: 2.80 dB, see
       signoff/pending.
   * - R7
     - With Io from the beta multiplier the first multiplier leaves its linear
       range at 10 uA when cold.
     - minor
     - Closed by R1 and R6.
     - law bench at ss_cold, ``run``.
   * - R8
     - A 10 to 1 uA step drives the integrator with at most IREF, so release
       takes 5 to 6.3 us. No row covers it.
     - minor
     - Recorded only. A release boost is later work.
     - step bench prints release_us.

Two budgets could not be settled without devices. The VTOP stack at ss, -20 C,
1.08 V is printed by the law bench as vtop_spare_mv, 153 mV at ss_cold and
-20 C (row vtop_headroom, limit 50 mV). The power-down current at ff, 85 C,
1.32 V is the powerdown row, 0.26 uA.

Cases from a second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - S1
     - The power-down bench switched IREF off with EN, so it could not show
       that EN alone powers the macro down while the radio's reference keeps
       flowing.
     - serious
     - IREF flows in every bench, also while EN is low, and the pin table says
       so. The bias generator keeps sinking IREF at its normal pin voltage in
       power-down while NR and PR are off. The run found a real fault: a
       preset added to the detector passed 113 uA from VDD through the
       filter's follower. The preset now holds the follower's cascode off.
     - powerdown bench at ff_hot, ``run`` (row powerdown_current).
   * - S2
     - OUT is specified from 0.4 V to VDD - 0.4 V but was simulated only at
       VDD/2. A regulated cascode whose mirror drain sits one VGS up clips at
       0.4 V, and the loop, which regulates IDET, does not see it.
     - serious
     - The buffer's regulated cascodes hold the mirror drains at 0.15 to
       0.17 V. The amplitude bench holds OUT at VDD/2, then 0.4 V, then
       VDD - 0.4 V, and settled_db is the value furthest from 5 uA.
     - amplitude bench, ``run`` (rows out_low and out_high).
