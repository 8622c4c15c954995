Design failures
===============

Each entry is a failure met while the first cut was designed and simulated on
the schematic, with its cause and its fix.

Devices and mirrors
-------------------

Wide single fingers carry the wrong current
   A 24 um single-finger PMOS tail carried 40% less than its width promised,
   and a 36 um PMOS carried 2.5 uA instead of 14.3 uA. The kit's current per
   micrometre changes by 10 to 50% with finger width, and PSP is valid only up
   to 10 um a finger. Every copy is now made of fingers of one width, by m= on
   the kit's transistor or by ng.

Narrow copies on the IREF line
   IREF/8 from a 1 um PMOS on PR came out 10% high (narrow-width effect). It
   is now made through the same NMOS fingers as the detector input.

Uncascoded copies follow their drain voltage
   The PR line was -9% at ss_cold and +7% at ff_hot, because the NR copy's
   drain sat at another voltage than its diode. NMOS gm/gds in this kit is 30
   to 60 even at long channels. The IREF input is now stacked, with a matched
   cascode on the copy, and long-channel cascodes hold copies at their diode's
   drain voltage elsewhere.

Short cascodes pass DIBL
   0.13 um NMOS cascodes gave 2 to 3% diode-to-copy errors in the core, and
   short cascodes shifted the buffer's servo sense copy. Cascodes are now
   0.25 to 0.5 um in the core and buffer, and 6 um in the detector's mirrors.

Bias generator
--------------

No start with EN rising on a live supply
   Without an injector the beta multiplier stayed off when EN rose with VDD
   already present (tt and ss_cold), although a supply ramp alone started it.
   An injector from PB to NB, turned off by a weak pull-up once NB rises, now
   starts it in both cases.

Sink under PC with no headroom
   The NMOS sink under PC had no headroom at ss_cold, where PC is about
   0.29 V. It is now eight units in weak inversion fed from an eight-unit diode.

Gain core
---------

Squaring cell output followed its drain
   M3 of the quadratic cell ran 11% high and moved with VDD. A cascode M4 from
   VTOP now holds M3's drain. A copy of M2 in that place pushed M3 into triode
   at 3·Io at ff_hot, so M4 is a wide 4u/0.5u device.

Input follower too slow
   A compensation capacitor on the follower's gate node held the core to
   8 MHz. It was removed and the two follower poles were balanced by sizing.

Input impedance doubled
   The follower gate VB was not decoupled, so the input device's gate followed
   IN and the input impedance reached 1.2 kΩ at 2 MHz. 0.9 pF on VB fixed it.

Extra follower current made an offset
   A separate sink at IN to speed the follower shifted the X-path bias against
   the control copies, and the offset reached 12 uA at the top of the window.
   It was removed, and every bias B now comes from the same PR finger type.

Stage-1 subtraction node starved with mismatch
   In one law_mc sample the gain fell by 12 dB at the top of the window. The
   core's DC at ICORE reached -8.4 uA there, because stage 1's DC error,
   scaled by its weight of 4, emptied the Z node (0.07 uA against 2.4 uA
   nominal) and then the output summing node S0, and the buffer's servo went
   to its rail. Bm went from 0.75 to 1.5·IREF. The law_mismatch row with this
   change is quoted in the design review.

VCM replica sink in triode at ff_hot
   The VCM replica's follower sat 65 mV inside triode at ff, 85 C, because
   its drain is the sink's VGS (0.31 V) and its source VCM (0.23 V), so the
   replica's loop gain was 0.94. A short, narrow sink (0.5u/0.13u) raised RB
   to 0.46 V and the loop gain to 5.9 to 8.5 with 52 to 61 degrees of margin,
   but it deepened a dip of about 3 dB near 10 MHz in the core's response at
   ss, -20 C, so that the bandwidth row read 8.1 MHz. The sink was returned
   to 2u/2u.
   Once PC was decoupled (below), the same sink with 3 kΩ in the follower's
   source and 20 x 20 um on RB gave a loop gain of 7.4 to 11 with 68 degrees,
   but the operating point at ss_cold then converged only by ngspice's
   transient fallback, and the sink went back to 2u/2u a second time. After
   the AC benches took their operating points from converged node voltages
   (see "Every AC operating point took a thousand iterations"), that replica
   was drawn into the core again as a fourth attempt: loop gain 7.43 at
   ff_hot, 9.11 at tt and 11.16 at ss_cold, 68 to 70 degrees, every
   operating point converged without the fallback (``signoff sim
   signoff/agc.toml stability law bandwidth``, extracted core).

Input follower in triode at ff, 85 C, 1.08 V
   At the crossing of ff, 85 C and 1.08 V with worst-case resistors, the
   core's input follower Mx had 60 mV of VDS and the input loop's gain at
   1 kHz was 0.13, so the stability bench found no crossover there (``make
   crossings`` on commit bb9f74c). IN is VB less Mx's VGS, and VB sits on
   IREF times a 78 kΩ rppd, whose corner moves IN by about 35 mV, while FB,
   My's VGS, falls to 0.33 V at ff, 85 C. At that crossing FB lies only
   about 0.11 V above My's saturation voltage, and that space is shared by
   Mx's VDS and the margin of My's copies, whose drains sit at IN. Four
   attempts, each on the extracted core unless it says schematic:

   1. 65 kΩ in place of 78 kΩ lowered IN by about 30 mV and raised the loop
      gain to 1.9, but in CI on commit 204c62f one of the ten mismatch
      samples at tt settled at -2.73 dB with 3 uA of DC at OUT
      (amplitude_mismatch, limit ±1.4 dB) and idet_dc rose to 3.5 uA: with
      less VDS, My and its copies turn mismatch in their drain voltages into
      DC. Not kept.
   2. My and its copies at L = 4u lifted FB to 0.40 V (schematic) and the
      crossing's loop gain to 1.87, but their gate charge took the
      bandwidth at tt, 85 C to 9.64 MHz (limit 10). Not kept.
   3. L = 3u: loop gain 1.07 at the crossing, bandwidth 10.80 MHz at tt,
      85 C and 10.74 at ff_hot, 85 C, but THD at tt rose from 0.85 to
      1.03%. Not kept.
   4. Kept: My and its copies at L = 2u in 1.3u fingers in place of 2u
      (W/L two thirds of before, with less gate area). FB rises by 50 mV at
      the crossing (schematic, 0.377 V), the loop gain there is 1.48 with
      118 degrees, the bandwidth is 11.54 MHz at tt, 85 C and 11.48 at
      ff_hot, 85 C, THD at tt 0.81%, amplitude_mismatch -1.12 to +0.97 dB
      and idet_dc 2.29 uA (signoff sim at tt, ff_hot and the crossing, on the
      design of commit 1be0f72 before its nodeset hints were made again). The
      copies' saturation margin at ss, -20 C, 1.08 V with best-case
      resistors falls from 44 to 23 mV by the PSP device model's saturation
      voltage (schematic operating point); My has the same VDS, so the
      copies stay matched to it.

   Attempts 2 and 3 were run with signoff sim on working trees that were
   not committed.

Whole loop without an operating point at ss, -20 C, 1.08 V, best-case passives
   At that crossing the amplitude deck, with the integrator closing the loop,
   found no operating point: gmin stepping, source stepping and the transient
   fallback failed, the last at its first time point on the IREF source's node
   (``make crossings`` on commit 0443b2f). Started from the AC benches'
   ss_cold node voltages the deck failed the same way. The bias generator
   alone, enabled, needed source stepping in every run by hand (ss at -20, 0
   and 27 C, tt at -20 C), and at ss, -20 C with worst-case passives the
   whole loop was reached only by the transient fallback, so the
   powered-down loop at the full supply was at the edge of what ngspice
   finds. The amplitude deck now ramps the supply from 0 V over 0.1 us
   before EN rises, as at power-on. With the supply at 0 V at the start,
   gmin and source stepping still fail, but the transient fallback then
   finds the operating point. Run by hand at that crossing on the extracted
   core with the input sink of commit 199c0ed, the loop settled at
   -0.43 dB with 0.99% THD, and at tt the deck gave the figures it gave
   before (function_typical -0.086 dB, THD 0.85%). The crossings table on
   commit 1be0f72 has -0.44 dB there.

Dip near 10 MHz at maximum gain
   At ss, -20 C the core dipped by 2.7 dB near 10 MHz and peaked near 18 MHz,
   and small sizes at the input moved the bandwidth between 8 and 23 MHz. PC
   comes from about 80 kΩ in the bias block and carries 52 cascodes in the
   core, whose gate capacitance put the later stages' swing on PC and fed it
   back into every copy. 2 pF from PC to VDD inside the core removed the dip.

Bias lines carried the detector's and the buffer's signal
   With the reworked detector the bandwidth at ff, 85 C fell from 11.9 to
   9.4 MHz on the extracted core, because gate charge put signal on PB and
   NB, which feed the OUT sources. 2 pF on each bias line in the generator
   brought it to 11.3 MHz.

Input follower's gate followed IN
   With 0.9 pF on VB the cascodes on VB made it follow IN above 2 MHz, and on
   the extracted core the input loop's gain peaked at 16 with its phase
   running through 180 degrees. 1.9 pF keeps VB quiet.

Stability bench left the input tone on
   The stability bench inherited the core stimulus's AC input source, so every
   loop's injection shared the analysis with a second source. The input source
   is now silenced before the loops are probed.

Operating-point transient stalled at the reference pin
   The transient that checks each AC bench's operating point starts from zero
   state. In two mismatch samples it stopped at 0.4 us with a time step too
   small at the IREF pin, which the bench fed from an ideal current source
   into 1 MΩ. Gear integration and 1 pF of source capacitance at the pin fixed
   both.

Control copy clipped at the top clamp
   B - Ic clipped at ICTL = 2.4·Io with B = 2.25·IREF. B is now 2.5·IREF.

Pull-ups raised the leakage
   PMOS pull-ups on mirror gates raised the power-down current at ff_hot to
   0.55 uA, because the NMOS side then saw the full supply. They were removed.

Drawn core
----------

Wiring of the drawn core cost bandwidth
   The first drawn core gave 9.8 MHz at tt, 85 C against 14.6 MHz on the
   schematic. Every mirror family was interdigitated across the whole core
   and rows were sorted by height, so the sum and cell nets ran 200 um and
   took 100 to 150 fF each, mostly coupling to the next track. Only the
   ratioed mirrors are now interdigitated, cascodes sit beside their
   devices, and rows follow the netlist so that a stage sits at one x.

Resistor implant too close to the row's tie
   The rppd bent into 38 stripes put its contact pSD 0.24 um from the ptap
   strip's (pSD.b, 0.31 um). It is now placed 0.5 um higher in its row.

Buffer and detector
-------------------

Input level spread over corners
   A plain NMOS diode input spread ICORE's level by ±0.1 V over corners, wider
   than its window. A near-zero-TC reference with a bypassed resistor shift now
   sets it.

RC filter for DC removal
   An RC filter on a mirror gate left about 0.3 uA of signal-dependent DC,
   because the mean of an exponential is not the exponential of the mean. A
   servo that integrates current replaced it.

Servo fed its own ripple back
   A servo referenced to a weak diode let 80 mV of 2 MHz ripple into the
   pair's common mode, which cost 0.7 dB of gain and 2.5% HD2. A mirror-loaded
   pair, with the ripple returned into the reference node, fixed it.

Detector gain 0.64 to 1.44 over corners
   The filter's I0 sink came from a narrow NB copy and its source from PB.
   Every I0 now comes from matched PB copies at equal drain voltages.

Translinear pair at unequal drain voltages
   The level-shift and follower pair saw VSD 0.6 to 0.9 V apart, which gave a
   5 to 9% gain error. A follower cascode, driven from an NMOS follower on the
   shift node, fixed it.

Positive-half mirror in triode
   On a shared 0.12 V cascode bias the positive-half mirror left saturation
   above a few microamperes (30% error). It now has a cascode bias of its own.

Detector follower cut off at ss, -20 C
   The NMOS source follower that set the follower cascode's gate could not
   reach down from the level shift (0.40 V at ss, -20 C), so the cascode ran
   with its gate at ground. Every operating point of the law bench there
   converged only through ngspice's transient fallback, about 40 s each, and
   the sweep did not finish in 30 minutes. The node floating between the
   follower and its cascode, and a drain sink hung from the level-shift
   line, were the weak points. An NMOS follower from the input node, sunk by
   an NB unit, now holds the follower's drain within 0.13 V of the level
   shift at every corner, and 44 of the law bench's 45 operating points
   converge by gmin stepping in 8 to 17 s. One, at ICTL = 1.85·Io, still
   needs the fallback.

Detector gain 1.05 to 1.35 over corners
   At ff, 85 C the 0.13 um log devices had so low a VT that the input
   cascode kept 3 mV, and the input and output devices sat 0.13 V apart in
   VSD, which at that length costs 10% per 0.1 V. The positive-half and
   level-shift mirrors' cascodes collapsed the same way, and the class-AB
   quiescent current followed IB. The log devices are now 0.5 um long with
   no input cascode, the output cascode gate comes from a replica of the log
   devices, both mirrors are self-cascoded and the quiescent current comes
   from PR. The gain at the target is 0.956 to 1.04 over corners.

Detector gain-setting copies too small
   The level-shift sink was a 4u/0.13u NMOS mirror in weak inversion, and
   the gain's mismatch sigma was 18.7%. The copies now have 8 to 80 um² of
   gate each, and the sigma is 2.1% (30 samples at tt).

Positive half slower than the negative
   Self-cascoded mirror devices of 32 and 160 um² put a 2 MHz ripple of
   0.73 uA on IAVG and raised THD at ff, 85 C to 3.4%. Bottoms of 2u/4u
   bring the ripple back to 0.2 uA.

Level-shift sink stayed off after enable
   The return current charged the shift node toward the input node before
   the sink ran, and the shift node then held the sink's common-gate feed
   off. The loop settled 6.9 dB high at ss, -20 C. A weak device from the
   output cascode gate line feeds the sink until it runs.

One-finger servo sense
   A one-finger sense copy carries 13% current mismatch, scaled up 15 times
   at IDET and OUT (sigma about 2 uA), so one die settled at the lower clamp.
   The servo now senses a full twin of the IDET copy.

Servo integrator across IDET fed the detector's swing back
   A series capacitor to IDET blocked all DC, but the detector's ±0.1 V input
   swing reached the steering pair and gave 4% THD and +0.33 dB at tt. It was
   not kept.

Servo sense node woke at ground
   With the servo capacitor on VSS, enable took 8.4 us. Half of the capacitor
   now returns to vddi, which is pulled to ground in power-down and lifts the
   sense node at wake-up.

Stronger servo and larger copies deepened the core's dip
   A 28 uS steering pair or 30u/2u signal copies pushed a dip of the core's
   response near 9 MHz below -3 dB at ss, -20 C (6.7 to 8.4 MHz). The pair is
   back at 14 uS and the copies are 15u/1u.

Integrator
----------

Soft bottom clamp
   Near-zero current at the summing node made it high-impedance, and the load
   copy's drain sensitivity softened the bottom clamp up to about x = 0. A
   0.5·IREF pedestal, removed downstream, fixed it.

Top clamp fell at ss_cold
   At ss_cold the top clamp fell to 1.85·Io, because drain-side power-down
   switches at mid-rail nodes were barely on and the limiter with its cascode
   did not fit 1.08 V. PMOS source headers and a shorter stack fixed it.

Integrator wind-up
   Only ICTL was clamped, so after the wake-up attack the capacitor ran on to
   0.05 V, far past the bottom clamp, and the closed loop took more than
   12 us to integrate back. Two catch comparators, copies of the clamp's own
   comparison, now stop the capacitor just past each end of the window, and
   the loop leaves a clamp within 0.5 to 0.75 us.

IAVG node at 1.06 V
   A narrow long input diode let the detector's output push the IAVG node to
   1.06 V during the attack, where the detector's output lost compliance. A
   wider diode holds 32 uA within 0.57 V, and a limited mirror now saturates
   the error instead.

Copies in weak inversion at unequal drains
   Integrator copies with about 0.3 V of VDS difference were 20 to 30% off.
   Their drains are now matched by construction.

Error current through the shift resistor
   Error current in the integrator's 52 kΩ shift resistor made a PI zero at
   1.7 Mrad/s. A fixed current through the resistor removed it.

Undershoot after the 20 dB step
   With the plan's ωi of 0.65 Mrad/s the output undershot by 2.1 dB after the
   1 to 10 uA step at tt. The core's law is about 1.15 times steeper than e^x
   and the detector reads 5% high, so the loop gain was above the plan's. The
   integrator capacitor went from 14.4 to 20.1 pF, and the undershoot fell to
   0.19 dB.

Loop closed on transistors
--------------------------

Detector woke at full output
   In power-down the detector's log-domain state node sat near ground, the
   state for maximum output. After EN rose, IAVG stayed at its maximum for
   about 3 us while I0 recharged 3 pF, and the loop drove the gain to its
   bottom clamp. Enable took 8.9 us. The state node is now preset to VDD in
   power-down, and enable takes 3.6 us.

Preset drew 113 uA in power-down
   The first preset tied the state node to VDD. The filter's follower has its
   source on that node, so 113 uA flowed from VDD to ground at ff_hot with EN
   low. A second try returned the capacitor to the switched rail, which let
   the rail's drop reach the filter and raised the step's undershoot. The
   capacitor is back on VDD, and a second switch holds the follower's
   cascode off in power-down. The power-down current is 0.26 uA at ff_hot.

Operating points of the self-biased generator
   The AC benches at ss_cold found the generator's zero-current solution or
   no operating point at all. The benches now set .nodeset values near the
   running bias lines.

Step slow at ss, -20 C
   The detector's pole and the integrator's transconductance came from the
   master current IB, which falls to 0.67 of typical at ss, -20 C, 1.08 V,
   while the level, Io and the clamps follow IREF. The 1 to 10 uA step took
   5.25 us to settle there (limit 5 us, ``signoff sim signoff/agc.toml step
   --corner ss_cold`` on commit 298de7c). The detector's state, level-shift
   and compensating sources and the integrator's tail now copy IREF: 4.25 us
   at ss_cold on the schematic blocks with the extracted core (the same
   command on commit 8a31187).

Detector's sources on PR raised THD
   With the detector's filter sources on PR itself, THD at mid-span at tt
   rose from 0.81 to 1.06% (``signoff sim signoff/agc.toml amplitude
   --corner tt`` on commit 8a31187). On two working trees that were not
   committed it was 0.80% with those sources back on PB and the integrator's
   tail left on PR, and 1.21% the other way round, so the sources' gates put
   the rectified signal onto PR, which also sets the core's Io. They now mirror a local line of the detector's own, fed by an
   NR unit under an NC cascode: 0.82% (the same command on commit 56b7177).

Bench
-----

Step's final level read before it settled
   The step bench took each final level 6 to 8 us after its step. At
   ss_cold the output was then still 0.43 dB above its level 23 to 26 us
   after the step. The old bench gave 4.75 us there on commit 2c533a8, and
   the new one, which also has the reference of the next entry, 5.25 us on
   commit 298de7c (``signoff sim signoff/agc.toml step --corner ss_cold``).
   Each level is now held 26 us and read over its last 3 us, and the post
   refuses a final whose halves differ by more than 0.05 dB.

Reference lost in its shunt at ss_cold
   The bench reference, 3.77 uA with 1 MΩ to ground, left 3.20 uA at the pin
   at tt (0.57 V) but 3.07 uA at ss_cold (0.70 V). It is now 3.226 uA with
   20 MΩ, which gives 3.20 and 3.19 uA (operating points of the step deck on
   commit 2c533a8 and of the stability bench on commit 8a31187). With the
   old 1 pF across 20 MΩ the bandwidth bench's transient from zero state
   stopped on a too small timestep at the source node at ff, -20 C (CI run
   of commit 7608d97). The source now has 10 pF, and the bandwidth and law
   benches run at every corner and temperature (``signoff sim
   signoff/agc.toml bandwidth law`` on a working tree with that change).

Reference current lost in its shunt
   The bench's 1 MΩ Norton shunt from the IREF pin to ground takes about
   0.55 uA at the pin's 0.55 V, so 3.18 uA set at the source gave 2.63 uA at
   the pin, and the law bench's x axis was offset. The benches now take the
   reference from one include, a 3.91 uA source trimmed for a 5.0 uA typical
   output, and the law benches take Io from the current that reaches the pin.

Drawn core's own configuration failed its bandwidth row
   The bandwidth row of the drawn core's configuration ran the macro's
   bandwidth bench, which also needs the bias generator, the buffer and the
   detector. Those blocks are not drawn, so the row could be met only on their
   schematics and the configuration failed in CI. The row now runs a bench of
   the core alone, fed by ideal stand-ins for the bias lines at their typical
   currents and with its output held at the buffer's input voltage:
   11.8 MHz at tt, 85 C on the extracted core (``signoff sim signoff/core.toml
   core_bandwidth --corner tt``). The loaded core over the generator's drift
   stays the macro's bandwidth row.

Every AC operating point took a thousand iterations
   From the bias lines' hints alone, ngspice's first Newton iteration on the
   macro gave no finite node voltage, so every operating point of the AC
   benches went to gmin stepping: about 1,000 iterations and 6 to 8 s each at
   tt, and longer at ss_cold. law_mc alone took 71 CPU minutes of CI. The AC
   benches now also read the node voltages of a converged operating point, at
   tt and at ss_cold, as .nodeset hints (benches/core_nodesets.inc and
   benches/integrator_nodesets.inc, written by ``make nodesets``). An operating
   point then takes about 5 iterations, and the one that needed the transient
   fallback at ss_cold converges directly. op_check.inc still compares each
   run's operating point with a transient from zero state. The figures of law,
   bandwidth, law_mc (3 samples) and stability did not move (``signoff sim
   signoff/agc.toml law stability --corner ss_cold``, ``... bandwidth law_mc
   --corner tt --samples 3`` against the CI run of commit 9f5280b).

Model
-----

Model's operating point gave NaN
   The clamp's softplus width scaled with the control window, and Newton's
   first guess put the IREF pin at 0 V, so the width went negative and exp
   overflowed. The width is now a fixed 1 nA and Io has a floor.

Fitted polynomials overflowed in Newton's first steps
   x reached thousands while IREF was near zero, and exp of ln k overflowed.
   The model now limits x to -2 to 4, well outside the control window.

Integrator bench too short at ss_cold
   The integrator is about 25% slower there, so ICTL reached neither clamp
   within its phase of the model bench's integrator deck. The phases were
   lengthened.

Model's loop still moving at 14 us at ss_cold
   The model takes its settled level over 27 to 30 us, and its sweeps run
   30 us.

Second harmonic in quadrature
   The core's second harmonic is mostly in quadrature with a static square
   law, so a c2 taken from the in-phase part came out near zero. c2 now takes
   the harmonic's size.

Integrator limit and rates
   The first limiter put the model's small-signal integrator rate 1.5 times
   too high (0.70 against about 0.46 Mrad/s), and a switch between up and
   down rates at zero error rectified the detector's ripple. The limit now
   comes from a DC sweep of the error current, a first-order lag from an
   error reversal, and the up and down rates are blended.

Integrator
----------

Ceiling knee crushed the turn cascode
   At ss, -20 C the ceiling that set the top clamp carried 98.7% of its clamp
   current 0.02·Io inside the window and had already dropped 0.22 V, so the
   NMOS cascode under the turn diode kept 18 mV of saturation margin. The top
   catch now sets the clamp and the ceiling sits above it at 1.8·IREF.

Unit-density cascodes starved the self-cascode copies
   The NC line leaves a unit-density cascode's source near 0.25 V at ss,
   -20 C, and the self-cascode copies below it kept 37 mV. The turn and high
   cascodes now run at a quarter of that density, which lifts their sources
   by 50 mV.

A raised ceiling let ICTL pass 2.67·Io on wake-up
   With the ceiling at 2.0·IREF, the preset took ICTL to 2.69·Io at tt and
   2.76·Io at ff, 85 C before the catch pulled it back, past the point where
   the core's YBP = B + Io - ICTL empties. At 1.8·IREF the peak is 2.57 and
   2.63·Io.

Catch loops near 45 degrees
   The catches, with loop gains of 5 (bottom) and 2.5 (top), had 46 to 50
   degrees at ff, 85 C. Three fingers each give 59 and 63 degrees, and the
   clamps overshoot a little further (no-input top at 2.50·Io at tt).

Integrator tail in triode at ff, 85 C, 1.08 V
   The common node followed NC, and NC carries IB times an rppd, so it rose
   to 0.77 V with best-case passives. The pair's source sat at 0.95 V, the
   2·IB tail ran 102 mV into triode, the averaging cascode 40 mV, and the gm
   spread reached 11.3%. The common node now comes from 0.6·IREF through a
   long diode on 67 kΩ of rppd (0.19 to 0.28 V over the crossings). The turn
   and top-catch cascodes take a tap above that diode, the floor cascode
   keeps an NC follower of its own, and the tail lost its series switch.
   The least margin is now 63.6 mV. The integrator's balance point moved by
   -2% at tt, which moved the mid-span output from -0.009 to -0.079 dB; the
   bench reference was not trimmed again.

Model's detector gain read before the detector woke
   With the detector's new follower, the detector alone wakes about 2.7 us
   after EN at ss, -20 C, and the model bench read its gain over 2.5 to
   3.0 us: 0.28 in place of 0.97, and the model settled at 12.2 uA in CI.
   The tone now runs 5.5 us, the gain is read over its last 0.5 us, and the
   fit refuses a tone mean that still moves by more than 2% from the 0.5 us
   before.
