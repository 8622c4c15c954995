Crossings
=========

Each block's shortest bench and the whole loop at mid-span (2 MHz tone, 3.16 uA peak)
were run at the crossings of the specification's ranges, outside CI, by ``make crossings``
(``signoff sim benches/crossings/crossings.toml``) on commit 0443b2f: the gain core extracted from its
layout, the other blocks as schematics. The tables are signoff's own, one for each
crossing, and keep every row that was missed. A row with a temperature list runs at both
ends of the range at the crossing's process and supply.

ss_cold_wcs: ss, -20 C, 1.08 V, worst-case passives
---------------------------------------------------

::

   | self-biased generator start-up after a supply ramp with the enable high | at most 5 | 1.5501 | us | ss_cold_wcs | 0.8727 | 1.5501 | met on the schematic |
   | gain-control range within 1.0 dB of a best-fit line in dB | at least 24 | 33.679 | dB | ss_cold_wcs temp=85 | 33.679 | 33.761 | met on the schematic |
   | gain-control range within 0.5 dB of a best-fit line in dB | at least 30 | 28.326 | dB | ss_cold_wcs temp=-20 | 28.326 | 30.172 | missed on the schematic (stretch) |
   | spare of the VTOP replica's current source beyond saturation | at least 50 | 132.39 | mV | ss_cold_wcs temp=-20 | 132.39 | 165.45 | met on the schematic |
   | detector gain at three times its target against its gain at the target (design review, R4) | at least -10, at most 10 | -0.73168 | % | ss_cold_wcs | -0.73168 | -0.73168 | met on the schematic |
   | spread of the integrator's transconductance over the clamp window (design review, R3) | at most 10 | 7.4099 | % | ss_cold_wcs | 7.4099 | 7.4099 | met on the schematic |
   | least saturation margin of the integrator's current sources over the clamp window (design review, R3) | at least 50 | 71.821 | mV | ss_cold_wcs | 71.821 | 71.821 | met on the schematic |
   | phase margin of each local feedback loop | at least 45 | 68.45 | deg | ss_cold_wcs | 68.45 | 99.132 | met on the schematic |
   | loop gain at 1 kHz of the core's VCM replica, so that VCM follows IN's quiescent voltage (design review, T4) | at least 5 | 11.159 |  | ss_cold_wcs | 11.159 | 11.159 | met on the schematic |
   | largest gain of each local loop that never reaches 1 and so has no phase margin (beta multiplier, the detector's level-shift, state and follower loops), held 3 dB below 1 | at most 0.7 | 0.53772 |  | ss_cold_wcs | 0.014293 | 0.53772 | met on the schematic |
   | settled output amplitude re 5 uA peak, 2 MHz tone, input 1 to 10 uA peak | at least -1.4, at most 1.4 | -0.35988 | dB | ss_cold_wcs iin_pk=3.162e-06 | -0.35988 | -0.35988 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span, typical | at least -0.1, at most 0.1 | -0.35988 | dB | ss_cold_wcs iin_pk=3.162e-06 | -0.35988 | -0.35988 | missed on the schematic |
   | settled output amplitude re 5 uA peak at mid-span | at least -1.4, at most 1.4 | -0.35988 | dB | ss_cold_wcs iin_pk=3.162e-06 | -0.35988 | -0.35988 | met on the schematic |
   | output THD once settled, 2 MHz tone at mid-span | at most 1 | 2.2527 | % | ss_cold_wcs iin_pk=3.162e-06 | 2.2527 | 2.2527 | missed on the schematic (stretch) |
   | supply current while settled, 1.2 V | at most 1 | 0.65236 | mA | ss_cold_wcs iin_pk=3.162e-06 | 0.65236 | 0.65236 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at 0.4 V | at least -1.4, at most 1.4 | -0.34667 | dB | ss_cold_wcs iin_pk=3.162e-06 | -0.34667 | -0.34667 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at VDD - 0.4 V | at least -1.4, at most 1.4 | -0.35988 | dB | ss_cold_wcs iin_pk=3.162e-06 | -0.35988 | -0.35988 | met on the schematic |
   | swing of VCM while settled (design review, R5) | at most 10 | 2.1508 | mV | ss_cold_wcs iin_pk=3.162e-06 | 2.1508 | 2.1508 | met on the schematic |
   | current into IN against the Norton source's setting (design review, R5) | at least -0.2, at most 0.2 | -0.023227 | dB | ss_cold_wcs iin_pk=3.162e-06 | -0.023227 | -0.023227 | met on the schematic |

ss_cold_bcs: ss, -20 C, 1.08 V, best-case passives
--------------------------------------------------

::

   | self-biased generator start-up after a supply ramp with the enable high | at most 5 | 1.3939 | us | ss_cold_bcs | 0.58675 | 1.3939 | met on the schematic |
   | gain-control range within 1.0 dB of a best-fit line in dB | at least 24 | 32.683 | dB | ss_cold_bcs temp=85 | 32.683 | 34.901 | met on the schematic |
   | gain-control range within 0.5 dB of a best-fit line in dB | at least 30 | 28.46 | dB | ss_cold_bcs temp=85 | 28.46 | 30.099 | missed on the schematic (stretch) |
   | spare of the VTOP replica's current source beyond saturation | at least 50 | 132.39 | mV | ss_cold_bcs temp=-20 | 132.39 | 165.45 | met on the schematic |
   | detector gain at three times its target against its gain at the target (design review, R4) | at least -10, at most 10 | -0.28751 | % | ss_cold_bcs | -0.28751 | -0.28751 | met on the schematic |
   | spread of the integrator's transconductance over the clamp window (design review, R3) | at most 10 | 6.8831 | % | ss_cold_bcs | 6.8831 | 6.8831 | met on the schematic |
   | least saturation margin of the integrator's current sources over the clamp window (design review, R3) | at least 50 | 64.144 | mV | ss_cold_bcs | 64.144 | 64.144 | met on the schematic |
   | phase margin of each local feedback loop | at least 45 | 65.654 | deg | ss_cold_bcs | 65.654 | 99.505 | met on the schematic |
   | loop gain at 1 kHz of the core's VCM replica, so that VCM follows IN's quiescent voltage (design review, T4) | at least 5 | 11.562 |  | ss_cold_bcs | 11.562 | 11.562 | met on the schematic |
   | largest gain of each local loop that never reaches 1 and so has no phase margin (beta multiplier, the detector's level-shift, state and follower loops), held 3 dB below 1 | at most 0.7 | 0.54829 |  | ss_cold_bcs | 0.013383 | 0.54829 | met on the schematic |
   | settled output amplitude re 5 uA peak, 2 MHz tone, input 1 to 10 uA peak | at least -1.4, at most 1.4 |  | dB |  |  |  | not measured |
   | settled output amplitude re 5 uA peak at mid-span, typical | at least -0.1, at most 0.1 |  | dB |  |  |  | not measured |
   | settled output amplitude re 5 uA peak at mid-span | at least -1.4, at most 1.4 |  | dB |  |  |  | not measured |
   | output THD once settled, 2 MHz tone at mid-span | at most 1 |  | % |  |  |  | not measured (stretch) |
   | supply current while settled, 1.2 V | at most 1 |  | mA |  |  |  | not measured |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at 0.4 V | at least -1.4, at most 1.4 |  | dB |  |  |  | not measured |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at VDD - 0.4 V | at least -1.4, at most 1.4 |  | dB |  |  |  | not measured |
   | swing of VCM while settled (design review, R5) | at most 10 |  | mV |  |  |  | not measured |
   | current into IN against the Norton source's setting (design review, R5) | at least -0.2, at most 0.2 |  | dB |  |  |  | not measured |

* row amplitude, not measured: 1 of 1 runs gave no value: at ss_cold_bcs iin_pk=3.162e-06, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/ss_cold_bcs_5/spec/amplitude/ss_cold_bcs_iin_pk_3.162e-06/run.log
* row function_typical, not measured: 1 of 1 runs gave no value: at ss_cold_bcs iin_pk=3.162e-06, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/ss_cold_bcs_5/spec/amplitude/ss_cold_bcs_iin_pk_3.162e-06/run.log
* row function, not measured: 1 of 1 runs gave no value: at ss_cold_bcs iin_pk=3.162e-06, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/ss_cold_bcs_5/spec/amplitude/ss_cold_bcs_iin_pk_3.162e-06/run.log
* row thd, not measured: 1 of 1 runs gave no value: at ss_cold_bcs iin_pk=3.162e-06, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/ss_cold_bcs_5/spec/amplitude/ss_cold_bcs_iin_pk_3.162e-06/run.log
* row supply_current, not measured: 1 of 1 runs gave no value: at ss_cold_bcs iin_pk=3.162e-06, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/ss_cold_bcs_5/spec/amplitude/ss_cold_bcs_iin_pk_3.162e-06/run.log
* row out_low, not measured: 1 of 1 runs gave no value: at ss_cold_bcs iin_pk=3.162e-06, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/ss_cold_bcs_5/spec/amplitude/ss_cold_bcs_iin_pk_3.162e-06/run.log
* row out_high, not measured: 1 of 1 runs gave no value: at ss_cold_bcs iin_pk=3.162e-06, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/ss_cold_bcs_5/spec/amplitude/ss_cold_bcs_iin_pk_3.162e-06/run.log
* row vcm_swing, not measured: 1 of 1 runs gave no value: at ss_cold_bcs iin_pk=3.162e-06, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/ss_cold_bcs_5/spec/amplitude/ss_cold_bcs_iin_pk_3.162e-06/run.log
* row input_current, not measured: 1 of 1 runs gave no value: at ss_cold_bcs iin_pk=3.162e-06, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/ss_cold_bcs_5/spec/amplitude/ss_cold_bcs_iin_pk_3.162e-06/run.log

ff_hot_low_wcs: ff, 85 C, 1.08 V, worst-case passives
-----------------------------------------------------

::

   | self-biased generator start-up after a supply ramp with the enable high | at most 5 | 0.64765 | us | ff_hot_low_wcs | 0 | 0.64765 | met on the schematic |
   | gain-control range within 1.0 dB of a best-fit line in dB | at least 24 | 32.174 | dB | ff_hot_low_wcs temp=85 | 32.174 | 34.151 | met on the schematic |
   | gain-control range within 0.5 dB of a best-fit line in dB | at least 30 | 26.212 | dB | ff_hot_low_wcs temp=85 | 26.212 | 29.828 | missed on the schematic (stretch) |
   | spare of the VTOP replica's current source beyond saturation | at least 50 | 282.23 | mV | ff_hot_low_wcs temp=-20 | 282.23 | 315.8 | met on the schematic |
   | detector gain at three times its target against its gain at the target (design review, R4) | at least -10, at most 10 | -4.5865 | % | ff_hot_low_wcs | -4.5865 | -4.5865 | met on the schematic |
   | spread of the integrator's transconductance over the clamp window (design review, R3) | at most 10 | 7.9589 | % | ff_hot_low_wcs | 7.9589 | 7.9589 | met on the schematic |
   | least saturation margin of the integrator's current sources over the clamp window (design review, R3) | at least 50 | 68.598 | mV | ff_hot_low_wcs | 68.598 | 68.598 | met on the schematic |
   | phase margin of each local feedback loop | at least 45 |  | deg |  |  |  | not measured |
   | loop gain at 1 kHz of the core's VCM replica, so that VCM follows IN's quiescent voltage (design review, T4) | at least 5 |  |  |  |  |  | not measured |
   | largest gain of each local loop that never reaches 1 and so has no phase margin (beta multiplier, the detector's level-shift, state and follower loops), held 3 dB below 1 | at most 0.7 |  |  |  |  |  | not measured |
   | settled output amplitude re 5 uA peak, 2 MHz tone, input 1 to 10 uA peak | at least -1.4, at most 1.4 | 0.47841 | dB | ff_hot_low_wcs iin_pk=3.162e-06 | 0.47841 | 0.47841 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span, typical | at least -0.1, at most 0.1 | 0.47841 | dB | ff_hot_low_wcs iin_pk=3.162e-06 | 0.47841 | 0.47841 | missed on the schematic |
   | settled output amplitude re 5 uA peak at mid-span | at least -1.4, at most 1.4 | 0.47841 | dB | ff_hot_low_wcs iin_pk=3.162e-06 | 0.47841 | 0.47841 | met on the schematic |
   | output THD once settled, 2 MHz tone at mid-span | at most 1 | 2.0067 | % | ff_hot_low_wcs iin_pk=3.162e-06 | 2.0067 | 2.0067 | missed on the schematic (stretch) |
   | supply current while settled, 1.2 V | at most 1 | 0.80797 | mA | ff_hot_low_wcs iin_pk=3.162e-06 | 0.80797 | 0.80797 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at 0.4 V | at least -1.4, at most 1.4 | 0.45273 | dB | ff_hot_low_wcs iin_pk=3.162e-06 | 0.45273 | 0.45273 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at VDD - 0.4 V | at least -1.4, at most 1.4 | 0.46176 | dB | ff_hot_low_wcs iin_pk=3.162e-06 | 0.46176 | 0.46176 | met on the schematic |
   | swing of VCM while settled (design review, R5) | at most 10 | 1.4859 | mV | ff_hot_low_wcs iin_pk=3.162e-06 | 1.4859 | 1.4859 | met on the schematic |
   | current into IN against the Norton source's setting (design review, R5) | at least -0.2, at most 0.2 | -0.18334 | dB | ff_hot_low_wcs iin_pk=3.162e-06 | -0.18334 | -0.18334 | met on the schematic |

* row stability, not measured: 1 of 1 runs gave no value: at ff_hot_low_wcs, the post of bench stability exited with 1: post stability: the loop gain is below 1 at the lowest frequency; see build/crossings/ff_hot_low_wcs_4/spec/stability/ff_hot_low_wcs/post.log
* row vcm_regulation, not measured: 1 of 1 runs gave no value: at ff_hot_low_wcs, the post of bench stability exited with 1: post stability: the loop gain is below 1 at the lowest frequency; see build/crossings/ff_hot_low_wcs_4/spec/stability/ff_hot_low_wcs/post.log
* row subunity_loops, not measured: 1 of 1 runs gave no value: at ff_hot_low_wcs, the post of bench stability exited with 1: post stability: the loop gain is below 1 at the lowest frequency; see build/crossings/ff_hot_low_wcs_4/spec/stability/ff_hot_low_wcs/post.log

ff_hot_low_bcs: ff, 85 C, 1.08 V, best-case passives
----------------------------------------------------

::

   | self-biased generator start-up after a supply ramp with the enable high | at most 5 | 0.60979 | us | ff_hot_low_bcs | 0 | 0.60979 | met on the schematic |
   | gain-control range within 1.0 dB of a best-fit line in dB | at least 24 | 32.852 | dB | ff_hot_low_bcs temp=85 | 32.852 | 35.019 | met on the schematic |
   | gain-control range within 0.5 dB of a best-fit line in dB | at least 30 | 26.341 | dB | ff_hot_low_bcs temp=85 | 26.341 | 30.028 | missed on the schematic (stretch) |
   | spare of the VTOP replica's current source beyond saturation | at least 50 | 282.23 | mV | ff_hot_low_bcs temp=-20 | 282.23 | 315.79 | met on the schematic |
   | detector gain at three times its target against its gain at the target (design review, R4) | at least -10, at most 10 | -4.0988 | % | ff_hot_low_bcs | -4.0988 | -4.0988 | met on the schematic |
   | spread of the integrator's transconductance over the clamp window (design review, R3) | at most 10 | 8.0014 | % | ff_hot_low_bcs | 8.0014 | 8.0014 | met on the schematic |
   | least saturation margin of the integrator's current sources over the clamp window (design review, R3) | at least 50 | 63.595 | mV | ff_hot_low_bcs | 63.595 | 63.595 | met on the schematic |
   | phase margin of each local feedback loop | at least 45 | 62.468 | deg | ff_hot_low_bcs | 62.468 | 104.44 | met on the schematic |
   | loop gain at 1 kHz of the core's VCM replica, so that VCM follows IN's quiescent voltage (design review, T4) | at least 5 | 7.4287 |  | ff_hot_low_bcs | 7.4287 | 7.4287 | met on the schematic |
   | largest gain of each local loop that never reaches 1 and so has no phase margin (beta multiplier, the detector's level-shift, state and follower loops), held 3 dB below 1 | at most 0.7 | 0.54905 |  | ff_hot_low_bcs | 0.069193 | 0.54905 | met on the schematic |
   | settled output amplitude re 5 uA peak, 2 MHz tone, input 1 to 10 uA peak | at least -1.4, at most 1.4 | 0.41332 | dB | ff_hot_low_bcs iin_pk=3.162e-06 | 0.41332 | 0.41332 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span, typical | at least -0.1, at most 0.1 | 0.41332 | dB | ff_hot_low_bcs iin_pk=3.162e-06 | 0.41332 | 0.41332 | missed on the schematic |
   | settled output amplitude re 5 uA peak at mid-span | at least -1.4, at most 1.4 | 0.41332 | dB | ff_hot_low_bcs iin_pk=3.162e-06 | 0.41332 | 0.41332 | met on the schematic |
   | output THD once settled, 2 MHz tone at mid-span | at most 1 | 2.1311 | % | ff_hot_low_bcs iin_pk=3.162e-06 | 2.1311 | 2.1311 | missed on the schematic (stretch) |
   | supply current while settled, 1.2 V | at most 1 | 0.85533 | mA | ff_hot_low_bcs iin_pk=3.162e-06 | 0.85533 | 0.85533 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at 0.4 V | at least -1.4, at most 1.4 | 0.40393 | dB | ff_hot_low_bcs iin_pk=3.162e-06 | 0.40393 | 0.40393 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at VDD - 0.4 V | at least -1.4, at most 1.4 | 0.41332 | dB | ff_hot_low_bcs iin_pk=3.162e-06 | 0.41332 | 0.41332 | met on the schematic |
   | swing of VCM while settled (design review, R5) | at most 10 | 1.5331 | mV | ff_hot_low_bcs iin_pk=3.162e-06 | 1.5331 | 1.5331 | met on the schematic |
   | current into IN against the Norton source's setting (design review, R5) | at least -0.2, at most 0.2 | -0.072505 | dB | ff_hot_low_bcs iin_pk=3.162e-06 | -0.072505 | -0.072505 | met on the schematic |
