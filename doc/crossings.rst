Crossings
=========

Each block's shortest bench and the whole loop at mid-span (2 MHz tone, 3.16 uA peak)
were run at the crossings of the specification's ranges, outside CI, by ``make crossings``
(``signoff sim benches/crossings/crossings.toml``) on commit f489883: the gain core extracted from its
layout, the other blocks as schematics. The tables are signoff's own, one for each
crossing, and keep every row that was missed. A row with a temperature list runs at both
ends of the range at the crossing's process and supply.

ss_cold_wcs: ss, -20 C, 1.08 V, worst-case passives
---------------------------------------------------

::

   | self-biased generator start-up after a supply ramp with the enable high | at most 5 | 1.5398 | us | ss_cold_wcs | 0.86225 | 1.5398 | met on the schematic |
   | gain-control range within 1.0 dB of a best-fit line in dB | at least 24 | 33.694 | dB | ss_cold_wcs temp=85 | 33.694 | 33.778 | met on the schematic |
   | gain-control range within 0.5 dB of a best-fit line in dB | at least 30 | 28.346 | dB | ss_cold_wcs temp=-20 | 28.346 | 29.464 | missed on the schematic (stretch) |
   | spare of the VTOP replica's current source beyond saturation | at least 50 | 132.39 | mV | ss_cold_wcs temp=-20 | 132.39 | 165.45 | met on the schematic |
   | detector gain at three times its target against its gain at the target (design review, R4) | at least -10, at most 10 | -1.2797 | % | ss_cold_wcs | -1.2797 | -1.2797 | met on the schematic |
   | spread of the integrator's transconductance over the clamp window (design review, R3) | at most 10 | 8.9621 | % | ss_cold_wcs | 8.9621 | 8.9621 | met on the schematic |
   | least saturation margin of the integrator's current sources over the clamp window (design review, R3) | at least 50 | 19.524 | mV | ss_cold_wcs | 19.524 | 19.524 | missed on the schematic |
   | phase margin of each local feedback loop | at least 45 |  | deg |  |  |  | not measured |
   | loop gain at 1 kHz of the core's VCM replica, so that VCM follows IN's quiescent voltage (design review, T4) | at least 5 |  |  |  |  |  | not measured |
   | settled output amplitude re 5 uA peak, 2 MHz tone, input 1 to 10 uA peak | at least -1.4, at most 1.4 | -0.26541 | dB | ss_cold_wcs iin_pk=3.162e-06 | -0.26541 | -0.26541 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span, typical | at least -0.1, at most 0.1 | -0.26541 | dB | ss_cold_wcs iin_pk=3.162e-06 | -0.26541 | -0.26541 | missed on the schematic |
   | settled output amplitude re 5 uA peak at mid-span | at least -1.4, at most 1.4 | -0.26541 | dB | ss_cold_wcs iin_pk=3.162e-06 | -0.26541 | -0.26541 | met on the schematic |
   | output THD once settled, 2 MHz tone at mid-span | at most 1 | 2.2862 | % | ss_cold_wcs iin_pk=3.162e-06 | 2.2862 | 2.2862 | missed on the schematic (stretch) |
   | supply current while settled, 1.2 V | at most 1 | 0.64601 | mA | ss_cold_wcs iin_pk=3.162e-06 | 0.64601 | 0.64601 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at 0.4 V | at least -1.4, at most 1.4 | -0.25178 | dB | ss_cold_wcs iin_pk=3.162e-06 | -0.25178 | -0.25178 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at VDD - 0.4 V | at least -1.4, at most 1.4 | -0.26541 | dB | ss_cold_wcs iin_pk=3.162e-06 | -0.26541 | -0.26541 | met on the schematic |
   | swing of VCM while settled (design review, R5) | at most 10 | 2.0788 | mV | ss_cold_wcs iin_pk=3.162e-06 | 2.0788 | 2.0788 | met on the schematic |
   | current into IN against the Norton source's setting (design review, R5) | at least -0.2, at most 0.2 | -0.021027 | dB | ss_cold_wcs iin_pk=3.162e-06 | -0.021027 | -0.021027 | met on the schematic |

* row stability, not measured: 1 of 1 runs gave no value: at ss_cold_wcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/ss_cold_wcs_4/spec/stability/ss_cold_wcs/run.log
* row vcm_regulation, not measured: 1 of 1 runs gave no value: at ss_cold_wcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/ss_cold_wcs_4/spec/stability/ss_cold_wcs/run.log

ss_cold_bcs: ss, -20 C, 1.08 V, best-case passives
--------------------------------------------------

::

   | self-biased generator start-up after a supply ramp with the enable high | at most 5 | 1.4019 | us | ss_cold_bcs | 0.58714 | 1.4019 | met on the schematic |
   | gain-control range within 1.0 dB of a best-fit line in dB | at least 24 | 34.024 | dB | ss_cold_bcs temp=85 | 34.024 | 34.915 | met on the schematic |
   | gain-control range within 0.5 dB of a best-fit line in dB | at least 30 | 28.461 | dB | ss_cold_bcs temp=85 | 28.461 | 30.114 | missed on the schematic (stretch) |
   | spare of the VTOP replica's current source beyond saturation | at least 50 | 132.39 | mV | ss_cold_bcs temp=-20 | 132.39 | 165.45 | met on the schematic |
   | detector gain at three times its target against its gain at the target (design review, R4) | at least -10, at most 10 | -0.72211 | % | ss_cold_bcs | -0.72211 | -0.72211 | met on the schematic |
   | spread of the integrator's transconductance over the clamp window (design review, R3) | at most 10 | 7.3076 | % | ss_cold_bcs | 7.3076 | 7.3076 | met on the schematic |
   | least saturation margin of the integrator's current sources over the clamp window (design review, R3) | at least 50 | -2.5551 | mV | ss_cold_bcs | -2.5551 | -2.5551 | missed on the schematic |
   | phase margin of each local feedback loop | at least 45 |  | deg |  |  |  | not measured |
   | loop gain at 1 kHz of the core's VCM replica, so that VCM follows IN's quiescent voltage (design review, T4) | at least 5 |  |  |  |  |  | not measured |
   | settled output amplitude re 5 uA peak, 2 MHz tone, input 1 to 10 uA peak | at least -1.4, at most 1.4 | -0.30092 | dB | ss_cold_bcs iin_pk=3.162e-06 | -0.30092 | -0.30092 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span, typical | at least -0.1, at most 0.1 | -0.30092 | dB | ss_cold_bcs iin_pk=3.162e-06 | -0.30092 | -0.30092 | missed on the schematic |
   | settled output amplitude re 5 uA peak at mid-span | at least -1.4, at most 1.4 | -0.30092 | dB | ss_cold_bcs iin_pk=3.162e-06 | -0.30092 | -0.30092 | met on the schematic |
   | output THD once settled, 2 MHz tone at mid-span | at most 1 | 1.0348 | % | ss_cold_bcs iin_pk=3.162e-06 | 1.0348 | 1.0348 | missed on the schematic (stretch) |
   | supply current while settled, 1.2 V | at most 1 | 0.67528 | mA | ss_cold_bcs iin_pk=3.162e-06 | 0.67528 | 0.67528 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at 0.4 V | at least -1.4, at most 1.4 | -0.29507 | dB | ss_cold_bcs iin_pk=3.162e-06 | -0.29507 | -0.29507 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at VDD - 0.4 V | at least -1.4, at most 1.4 | -0.30092 | dB | ss_cold_bcs iin_pk=3.162e-06 | -0.30092 | -0.30092 | met on the schematic |
   | swing of VCM while settled (design review, R5) | at most 10 | 1.9517 | mV | ss_cold_bcs iin_pk=3.162e-06 | 1.9517 | 1.9517 | met on the schematic |
   | current into IN against the Norton source's setting (design review, R5) | at least -0.2, at most 0.2 | -0.018571 | dB | ss_cold_bcs iin_pk=3.162e-06 | -0.018571 | -0.018571 | met on the schematic |

* row stability, not measured: 1 of 1 runs gave no value: at ss_cold_bcs, the post of bench stability exited with 1: post stability: the loop gain is below 1 at the lowest frequency; see build/crossings/ss_cold_bcs_4/spec/stability/ss_cold_bcs/post.log
* row vcm_regulation, not measured: 1 of 1 runs gave no value: at ss_cold_bcs, the post of bench stability exited with 1: post stability: the loop gain is below 1 at the lowest frequency; see build/crossings/ss_cold_bcs_4/spec/stability/ss_cold_bcs/post.log

ff_hot_low_wcs: ff, 85 C, 1.08 V, worst-case passives
-----------------------------------------------------

::

   | self-biased generator start-up after a supply ramp with the enable high | at most 5 | 0.65039 | us | ff_hot_low_wcs | 0 | 0.65039 | met on the schematic |
   | gain-control range within 1.0 dB of a best-fit line in dB | at least 24 | 32.205 | dB | ff_hot_low_wcs temp=85 | 32.205 | 34.161 | met on the schematic |
   | gain-control range within 0.5 dB of a best-fit line in dB | at least 30 | 26.241 | dB | ff_hot_low_wcs temp=85 | 26.241 | 29.105 | missed on the schematic (stretch) |
   | spare of the VTOP replica's current source beyond saturation | at least 50 | 282.23 | mV | ff_hot_low_wcs temp=-20 | 282.23 | 315.8 | met on the schematic |
   | detector gain at three times its target against its gain at the target (design review, R4) | at least -10, at most 10 | -4.7738 | % | ff_hot_low_wcs | -4.7738 | -4.7738 | met on the schematic |
   | spread of the integrator's transconductance over the clamp window (design review, R3) | at most 10 | 8.2759 | % | ff_hot_low_wcs | 8.2759 | 8.2759 | met on the schematic |
   | least saturation margin of the integrator's current sources over the clamp window (design review, R3) | at least 50 | -37.776 | mV | ff_hot_low_wcs | -37.776 | -37.776 | missed on the schematic |
   | phase margin of each local feedback loop | at least 45 |  | deg |  |  |  | not measured |
   | loop gain at 1 kHz of the core's VCM replica, so that VCM follows IN's quiescent voltage (design review, T4) | at least 5 |  |  |  |  |  | not measured |
   | settled output amplitude re 5 uA peak, 2 MHz tone, input 1 to 10 uA peak | at least -1.4, at most 1.4 | 0.5687 | dB | ff_hot_low_wcs iin_pk=3.162e-06 | 0.5687 | 0.5687 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span, typical | at least -0.1, at most 0.1 | 0.5687 | dB | ff_hot_low_wcs iin_pk=3.162e-06 | 0.5687 | 0.5687 | missed on the schematic |
   | settled output amplitude re 5 uA peak at mid-span | at least -1.4, at most 1.4 | 0.5687 | dB | ff_hot_low_wcs iin_pk=3.162e-06 | 0.5687 | 0.5687 | met on the schematic |
   | output THD once settled, 2 MHz tone at mid-span | at most 1 | 1.9419 | % | ff_hot_low_wcs iin_pk=3.162e-06 | 1.9419 | 1.9419 | missed on the schematic (stretch) |
   | supply current while settled, 1.2 V | at most 1 | 0.79768 | mA | ff_hot_low_wcs iin_pk=3.162e-06 | 0.79768 | 0.79768 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at 0.4 V | at least -1.4, at most 1.4 | 0.54644 | dB | ff_hot_low_wcs iin_pk=3.162e-06 | 0.54644 | 0.54644 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at VDD - 0.4 V | at least -1.4, at most 1.4 | 0.55581 | dB | ff_hot_low_wcs iin_pk=3.162e-06 | 0.55581 | 0.55581 | met on the schematic |
   | swing of VCM while settled (design review, R5) | at most 10 | 1.4015 | mV | ff_hot_low_wcs iin_pk=3.162e-06 | 1.4015 | 1.4015 | met on the schematic |
   | current into IN against the Norton source's setting (design review, R5) | at least -0.2, at most 0.2 | -0.16826 | dB | ff_hot_low_wcs iin_pk=3.162e-06 | -0.16826 | -0.16826 | met on the schematic |

* row stability, not measured: 1 of 1 runs gave no value: at ff_hot_low_wcs, the post of bench stability exited with 1: post stability: the loop gain is below 1 at the lowest frequency; see build/crossings/ff_hot_low_wcs_4/spec/stability/ff_hot_low_wcs/post.log
* row vcm_regulation, not measured: 1 of 1 runs gave no value: at ff_hot_low_wcs, the post of bench stability exited with 1: post stability: the loop gain is below 1 at the lowest frequency; see build/crossings/ff_hot_low_wcs_4/spec/stability/ff_hot_low_wcs/post.log

ff_hot_low_bcs: ff, 85 C, 1.08 V, best-case passives
----------------------------------------------------

::

   | self-biased generator start-up after a supply ramp with the enable high | at most 5 | 0.60951 | us | ff_hot_low_bcs | 0 | 0.60951 | met on the schematic |
   | gain-control range within 1.0 dB of a best-fit line in dB | at least 24 | 32.875 | dB | ff_hot_low_bcs temp=85 | 32.875 | 35.024 | met on the schematic |
   | gain-control range within 0.5 dB of a best-fit line in dB | at least 30 | 26.363 | dB | ff_hot_low_bcs temp=85 | 26.363 | 30.032 | missed on the schematic (stretch) |
   | spare of the VTOP replica's current source beyond saturation | at least 50 | 282.23 | mV | ff_hot_low_bcs temp=-20 | 282.23 | 315.79 | met on the schematic |
   | detector gain at three times its target against its gain at the target (design review, R4) | at least -10, at most 10 | -4.2273 | % | ff_hot_low_bcs | -4.2273 | -4.2273 | met on the schematic |
   | spread of the integrator's transconductance over the clamp window (design review, R3) | at most 10 | 10.917 | % | ff_hot_low_bcs | 10.917 | 10.917 | missed on the schematic |
   | least saturation margin of the integrator's current sources over the clamp window (design review, R3) | at least 50 | -101.58 | mV | ff_hot_low_bcs | -101.58 | -101.58 | missed on the schematic |
   | phase margin of each local feedback loop | at least 45 | 81.953 | deg | ff_hot_low_bcs | 81.953 | 131.51 | met on the schematic |
   | loop gain at 1 kHz of the core's VCM replica, so that VCM follows IN's quiescent voltage (design review, T4) | at least 5 | 1.2333 |  | ff_hot_low_bcs | 1.2333 | 1.2333 | missed on the schematic |
   | settled output amplitude re 5 uA peak, 2 MHz tone, input 1 to 10 uA peak | at least -1.4, at most 1.4 | 0.56106 | dB | ff_hot_low_bcs iin_pk=3.162e-06 | 0.56106 | 0.56106 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span, typical | at least -0.1, at most 0.1 | 0.56106 | dB | ff_hot_low_bcs iin_pk=3.162e-06 | 0.56106 | 0.56106 | missed on the schematic |
   | settled output amplitude re 5 uA peak at mid-span | at least -1.4, at most 1.4 | 0.56106 | dB | ff_hot_low_bcs iin_pk=3.162e-06 | 0.56106 | 0.56106 | met on the schematic |
   | output THD once settled, 2 MHz tone at mid-span | at most 1 | 2.1403 | % | ff_hot_low_bcs iin_pk=3.162e-06 | 2.1403 | 2.1403 | missed on the schematic (stretch) |
   | supply current while settled, 1.2 V | at most 1 | 0.84367 | mA | ff_hot_low_bcs iin_pk=3.162e-06 | 0.84367 | 0.84367 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at 0.4 V | at least -1.4, at most 1.4 | 0.55191 | dB | ff_hot_low_bcs iin_pk=3.162e-06 | 0.55191 | 0.55191 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at VDD - 0.4 V | at least -1.4, at most 1.4 | 0.56106 | dB | ff_hot_low_bcs iin_pk=3.162e-06 | 0.56106 | 0.56106 | met on the schematic |
   | swing of VCM while settled (design review, R5) | at most 10 | 1.0594 | mV | ff_hot_low_bcs iin_pk=3.162e-06 | 1.0594 | 1.0594 | met on the schematic |
   | current into IN against the Norton source's setting (design review, R5) | at least -0.2, at most 0.2 | -0.066539 | dB | ff_hot_low_bcs iin_pk=3.162e-06 | -0.066539 | -0.066539 | met on the schematic |
