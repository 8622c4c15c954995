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
       integrator both take gm/C from copies of IREF, so the damping and the
       loop's time hold over corners. The loop equations were stepped before
       the loop was closed on transistors. On transistors the core's law is 1.15 times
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

Review of the first cut on transistors
--------------------------------------

The landed first cut (schematic, five blocks, loop closed at tt) was read as
a design review, and its failing cases were mended in this work. Runs named
``sim`` are ``signoff sim signoff/agc.toml BENCH --corner C``. From this
review on, the gain core in every run of signoff/agc.toml is the extracted
layout unless a run says ``--schematic``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - T1
     - The detector's gain was 1.05 at tt and 1.35 at ff_hot, so the settled
       level was -2.44 dB at ff_hot and detector_linearity ±17.5%.
     - serious
     - 0.5 um log devices with no input cascode, the output cascode gate from
       a replica of the log devices, self-cascoded positive-half and
       level-shift mirrors, the class-AB quiescent current from PR, and larger
       gain-setting copies. Bench trim 3.77 uA.
     - sim detector, schematic: gain at the target 1.01 / 0.956 / 1.04 and
       linearity -2.3 / -1.3 / -4.8% (tt, ss_cold, ff_hot). sim amplitude,
       schematic: -0.33 to +0.52 dB over every corner and level. Gain sigma
       2.1% in 30 samples (a run outside the benches).
   * - T2
     - With mismatch the settled level spread from -24.1 to +3.2 dB and one
       die sat at the lower clamp. The servo nulled DC in a one-finger sense
       copy.
     - serious
     - The servo senses a 15-finger twin of the IDET copy, the NMOS signal
       copies are 15 um² each. IDET's DC with mismatch is the row idet_dc.
     - buffer bench, 10 samples, schematic: IDET DC sigma 1.45 to 0.37 uA.
       amplitude_mismatch and idet_dc: see the README's table.
   * - T3
     - law_mismatch was 2.80 dB against 1.0 dB.
     - serious
     - Shares by device group found (doc/architecture.rst): no group alone
       passes 0.72 dB, the outlier is DC at the top of the window that
       empties the stage-1 subtraction node. Bm raised from 0.75 to 1.5·IREF.
       Taylor weights kept.
     - law_mc, 30 samples: 3.77 dB with Bm alone and the old buffer
       (schematic); see the README's table for the extracted core with the
       new buffer and detector.
   * - T4
     - The VCM replica's loop gain was 0.94 at ff_hot, and the core's input
       follower and VTOP replica had no probe.
     - serious
     - The input follower (broken at IN) and the VTOP replica (broken at
       VTOPR) are probed. Three attempts on the replica's sink: 0.5u/0.13u
       (loop gain 5.9 to 8.5, but a 10 MHz dip deepened), the same with
       3 kΩ in the follower's source and 0.6 pF on RB (loop gain 7.4 to 11,
       68 degrees), then back to 2u/2u because the short sink left the
       operating point at ss_cold to ngspice's transient fallback. Fourth
       attempt, once the AC benches start from converged node voltages: the
       second attempt's replica again, drawn in the core.
     - sim stability, extracted core: VCM loop gain 7.43 (ff_hot) to 11.16
       (ss_cold) with 68 to 70 degrees (row vcm_regulation, met); with the
       2u/2u sink it was 1.18 at ff_hot. Input follower loop gain 2.0 with
       106 degrees at ff_hot.
   * - T5
     - A bench that reads a core device by instance name is void on the
       extracted core.
     - serious
     - law.sp reads the VTOP source's saturation voltage from a copy of that
       device outside the core, held at the core's node voltages. A pytest
       test keeps the copy's size equal to the core's.
     - law, bandwidth, stability and law_mc on the extracted core.
   * - T6
     - The AC benches' operating points rested on .nodeset hints.
     - serious
     - Each AC bench runs a 30 us transient from zero state and the post
       refuses the run where IB, the IREF line, VTOP, IN or ICORE differ from
       the operating point by more than 2% or 10 mV.
     - op_drift of 0 to 0.0001 in every AC run of this work.
   * - T7
     - integrator_headroom 17.7 mV at ss_cold.
     - minor
     - The top catch sets the top clamp and the ceiling moves to 1.8·IREF,
       the turn and high cascodes run at a quarter of the unit density, and
       the floor cascode has half its fingers.
     - sim integrator, schematic: 74.1 / 99.0 / 57.0 mV (ss_cold / tt /
       ff_hot). At ff, 85 C and 1.08 V (a crossing) it is still negative;
       see the crossings table.
   * - T8
     - ``make main`` stopped at its plots on a fresh machine.
     - minor
     - The Makefile makes build/venv from requirements.txt, and make main
       writes its plots under build/main. make plots remakes doc/.
     - make main in a fresh clone.
   * - T9
     - A doublet near 10 MHz at maximum gain at ss, -20 C (2.6 to 3.9 dB)
       made the bandwidth read 8 or 23 MHz as small sizes changed. PC, with
       52 cascodes on it, carried the later stages' swing back into the
       input copies.
     - serious
     - 2 pF from PC to VDD inside the core, and 2 pF on each bias line in
       the generator, which also took the detector's and the buffer's signal
       off PB and NB (9.4 to 11.3 MHz at ff_hot, 85 C).
     - sim bandwidth, extracted core: 11.3 / 11.5 / 11.5 MHz at 85 C
       (ff_hot, ss_cold, tt).
   * - T10
     - The integrator's follower and catch loops and the generator's beta
       multiplier had no probe, and the catches had 49.7 and 46.4 degrees
       at ff_hot.
     - serious
     - Probes at the running point and at each clamp, on three integrator
       copies in the stability bench; the catches cut to three fingers.
     - sim stability, extracted core: worst 59.3 degrees (bottom catch,
       ff_hot), beta multiplier's positive loop gain 0.54. At ss_cold from a
       run of these loops alone (74.8 degrees, 0.538), because the whole
       bench's run is void there.
   * - T11
     - At ss, -20 C the detector's follower cascode had its gate at 10 mV,
       and the macro's operating point converged only by ngspice's transient
       fallback (about 40 s each), so the law sweep did not finish there and
       the stability bench read nothing.
     - serious
     - An NMOS follower from the detector's input node, sunk by an NB unit,
       holds the follower's drain within 0.13 V of the level shift at every
       corner, in place of the PMOS cascode.
     - sim law ss_cold: 33.78 dB and 132 mV at -20 C in 8 min 52 s, 44 of 45
       operating points by gmin stepping (one, at ICTL = 1.85·Io, still by
       the fallback); sim stability ss_cold: worst 58.9 degrees; sim
       detector: gain 1.009 / 0.966 / 1.043 (tt / ss_cold / ff_hot).
   * - T12
     - The detector's level-shift line closes a positive loop through the
       line mirror's cascode (xlinecg), gain about 1.9 with lineref held and
       0.23 in operation at ff, 85 C, which only xlinesrc's output impedance
       holds in check. No loop of the detector reaches a gain of 1, so none
       has a phase margin.
     - minor
     - None yet: moving the cascode's gate off the level shift cost 9% of
       the detector's gain at ff, 85 C. The stability bench prints the
       largest gain of the line, state and follower loops and of the beta
       multiplier (row subunity_loops, at most 0.7).
     - sim stability at each corner.
   * - T13
     - At the crossings of the specification's ranges the integrator's tail
       ran into triode: integrator_headroom -101.7 mV and integrator_gm
       11.3% at ff, 85 C, 1.08 V with best-case passives, -37.9 mV with
       worst-case passives, 40.5 mV at ss, -20 C, 1.08 V with best-case
       passives. The common node followed NC, which carries IB times an
       rppd.
     - serious
     - The common node comes from 0.6·IREF through a long diode on 67 kΩ of
       rppd and a follower; the turn and top-catch cascodes take a tap above
       that diode, the floor cascode has an NC follower of its own, and the
       tail lost its series switch.
     - signoff sim benches/crossings/crossings.toml integrator: headroom
       63.6 to 90.5 mV and gm spread 6.9 to 8.7% at all seven corners; sim
       stability ff_hot: integrator loops 61.1 degrees or more; sim
       amplitude tt, mid-span: -0.079 dB (was -0.009).
   * - T14
     - From the bias lines' hints alone, ngspice's first Newton iteration on
       the macro gave no finite voltage, so every AC operating point took
       about 1,000 iterations of gmin stepping (6 to 8 s at tt), CI took
       32 minutes, and the VCM replica's short sink had been undone only
       because its ss_cold operating point needed the transient fallback.
     - serious
     - The AC benches read .nodeset hints from the node voltages of a
       converged operating point at tt and at ss_cold (``make nodesets``);
       op_check.inc still compares each run with a transient from zero
       state. The VCM replica's short sink, 3 kΩ and 20 x 20 um on RB are
       drawn again (T4).
     - sim law, stability, bandwidth at every corner: figures as before, no
       fallback; law and stability at ss_cold in 58 s together; the CI run's
       time is in the README.
   * - T15
     - At ff, 85 C, 1.08 V with worst-case resistors the core's input
       follower had 60 mV of VDS and the input loop's gain was 0.13, so the
       stability bench found no crossover at that crossing.
     - serious
     - My and its copies in 1.3u fingers in place of 2u at the same L lift
       FB by 50 mV there. A lower gate resistor (mismatch DC at tt) and
       longer My (bandwidth 9.64 MHz at L = 4u, THD 1.03% at L = 3u) were
       tried first and not kept; see the design failures.
     - crossings table on commit 1be0f72: loop gain 1.48 with 118 degrees
       at that crossing; CI on commit 89ade14: bandwidth 11.48 MHz at
       ff_hot, 85 C, THD 0.81% at tt.
   * - T16
     - The 1 to 10 uA step settled in 5.25 us at ss_cold, because the loop's
       rates followed IB.
     - minor
     - The detector's filter sources and the integrator's tail copy IREF.
     - step at every crossing, ``make crossings``; step row in CI.
   * - L1
     - The first drawn core gave 9.8 MHz at tt, 85 C.
     - serious
     - Only ratioed mirrors interdigitated, cascodes beside their devices,
       rows in netlist order.
     - signoff/core.toml bandwidth row, extracted core.
