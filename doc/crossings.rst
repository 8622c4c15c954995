Crossings
=========

Each block's shortest bench, the whole loop at mid-span (2 MHz tone, 3.16 uA peak) and the
1 to 10 uA input step were run at the crossings of the specification's ranges, outside CI,
by ``make crossings`` (``signoff sim benches/crossings/crossings.toml``) on commit 94abcb5: the gain
core extracted from its layout, the other blocks as schematics. The tables are signoff's
own and keep every row that was missed. A row with a temperature list runs at both ends
of the range at the crossing's process and supply. The block benches ran at four
crossings, and the step at all of them. A crossing's name gives its process, its
temperature (cold -20 C, hot 85 C), its supply (low 1.08 V, high 1.32 V) and its passives.

ss_cold_low_wcs: ss, -20 C, 1.08 V, worst-case passives
-------------------------------------------------------

::

   | self-biased generator start-up after a supply ramp with the enable high | at most 5 | 1.0118 | us | ss_cold_low_wcs | 0.43114 | 1.0118 | met on the schematic |
   | gain-control range within 1.0 dB of a best-fit line in dB | at least 24 | 33.591 | dB | ss_cold_low_wcs temp=-20 | 33.591 | 33.657 | met on the schematic |
   | gain-control range within 0.5 dB of a best-fit line in dB | at least 30 | 28.209 | dB | ss_cold_low_wcs temp=-20 | 28.209 | 29.441 | missed on the schematic (stretch) |
   | spare of the VTOP replica's current source beyond saturation | at least 50 | 126.02 | mV | ss_cold_low_wcs temp=-20 | 126.02 | 164.37 | met on the schematic |
   | detector gain at three times its target against its gain at the target (design review, R4) | at least -10, at most 10 | -0.39731 | % | ss_cold_low_wcs | -0.39731 | -0.39731 | met on the schematic |
   | spread of the integrator's transconductance over the clamp window (design review, R3) | at most 10 | 7.0198 | % | ss_cold_low_wcs | 7.0198 | 7.0198 | met on the schematic |
   | least saturation margin of the integrator's current sources over the clamp window (design review, R3) | at least 50 | 61.829 | mV | ss_cold_low_wcs | 61.829 | 61.829 | met on the schematic |
   | phase margin of each local feedback loop | at least 45 | 68.29 | deg | ss_cold_low_wcs | 68.29 | 97.303 | met on the schematic |
   | loop gain at 1 kHz of the core's VCM replica, so that VCM follows IN's quiescent voltage (design review, T4) | at least 5 | 11.107 |  | ss_cold_low_wcs | 11.107 | 11.107 | met on the schematic |
   | largest gain of each local loop that never reaches 1 and so has no phase margin (beta multiplier, the detector's level-shift, state and follower loops), held 3 dB below 1 | at most 0.7 | 0.53772 |  | ss_cold_low_wcs | 0.013637 | 0.53772 | met on the schematic |
   | settled output amplitude re 5 uA peak, 2 MHz tone, input 1 to 10 uA peak | at least -1.4, at most 1.4 | -0.16141 | dB | ss_cold_low_wcs iin_pk=3.162e-06 | -0.16141 | -0.16141 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span, typical | at least -0.1, at most 0.1 | -0.16141 | dB | ss_cold_low_wcs iin_pk=3.162e-06 | -0.16141 | -0.16141 | missed on the schematic |
   | settled output amplitude re 5 uA peak at mid-span | at least -1.4, at most 1.4 | -0.16141 | dB | ss_cold_low_wcs iin_pk=3.162e-06 | -0.16141 | -0.16141 | met on the schematic |
   | output THD once settled, 2 MHz tone at mid-span | at most 1 | 2.2332 | % | ss_cold_low_wcs iin_pk=3.162e-06 | 2.2332 | 2.2332 | missed on the schematic (stretch) |
   | supply current while settled, 1.2 V | at most 1 | 0.67659 | mA | ss_cold_low_wcs iin_pk=3.162e-06 | 0.67659 | 0.67659 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at 0.4 V | at least -1.4, at most 1.4 | -0.1551 | dB | ss_cold_low_wcs iin_pk=3.162e-06 | -0.1551 | -0.1551 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at VDD - 0.4 V | at least -1.4, at most 1.4 | -0.16141 | dB | ss_cold_low_wcs iin_pk=3.162e-06 | -0.16141 | -0.16141 | met on the schematic |
   | swing of VCM while settled (design review, R5) | at most 10 | 2.15 | mV | ss_cold_low_wcs iin_pk=3.162e-06 | 2.15 | 2.15 | met on the schematic |
   | current into IN against the Norton source's setting (design review, R5) | at least -0.2, at most 0.2 | -0.026776 | dB | ss_cold_low_wcs iin_pk=3.162e-06 | -0.026776 | -0.026776 | met on the schematic |
   | settling to within 1 dB after an input step from 1 to 10 uA peak | at most 5 | 4.25 | us | ss_cold_low_wcs | 4.25 | 4.25 | met on the schematic |
   | overshoot beyond the final amplitude after the same step | at most 1 | 1.8022e-06 | dB | ss_cold_low_wcs | 1.8022e-06 | 1.8022e-06 | met on the schematic |

ss_cold_low_bcs: ss, -20 C, 1.08 V, best-case passives
------------------------------------------------------

::

   | self-biased generator start-up after a supply ramp with the enable high | at most 5 | 0.89713 | us | ss_cold_low_bcs | 0.14645 | 0.89713 | met on the schematic |
   | gain-control range within 1.0 dB of a best-fit line in dB | at least 24 | 32.582 | dB | ss_cold_low_bcs temp=85 | 32.582 | 34.863 | met on the schematic |
   | gain-control range within 0.5 dB of a best-fit line in dB | at least 30 | 28.381 | dB | ss_cold_low_bcs temp=85 | 28.381 | 30.09 | missed on the schematic (stretch) |
   | spare of the VTOP replica's current source beyond saturation | at least 50 | 126.02 | mV | ss_cold_low_bcs temp=-20 | 126.02 | 164.37 | met on the schematic |
   | detector gain at three times its target against its gain at the target (design review, R4) | at least -10, at most 10 | -0.36274 | % | ss_cold_low_bcs | -0.36274 | -0.36274 | met on the schematic |
   | spread of the integrator's transconductance over the clamp window (design review, R3) | at most 10 | 6.6269 | % | ss_cold_low_bcs | 6.6269 | 6.6269 | met on the schematic |
   | least saturation margin of the integrator's current sources over the clamp window (design review, R3) | at least 50 | 68.269 | mV | ss_cold_low_bcs | 68.269 | 68.269 | met on the schematic |
   | phase margin of each local feedback loop | at least 45 | 65.479 | deg | ss_cold_low_bcs | 65.479 | 97.686 | met on the schematic |
   | loop gain at 1 kHz of the core's VCM replica, so that VCM follows IN's quiescent voltage (design review, T4) | at least 5 | 11.529 |  | ss_cold_low_bcs | 11.529 | 11.529 | met on the schematic |
   | largest gain of each local loop that never reaches 1 and so has no phase margin (beta multiplier, the detector's level-shift, state and follower loops), held 3 dB below 1 | at most 0.7 | 0.54829 |  | ss_cold_low_bcs | 0.013199 | 0.54829 | met on the schematic |
   | settled output amplitude re 5 uA peak, 2 MHz tone, input 1 to 10 uA peak | at least -1.4, at most 1.4 | -0.13853 | dB | ss_cold_low_bcs iin_pk=3.162e-06 | -0.13853 | -0.13853 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span, typical | at least -0.1, at most 0.1 | -0.13853 | dB | ss_cold_low_bcs iin_pk=3.162e-06 | -0.13853 | -0.13853 | missed on the schematic |
   | settled output amplitude re 5 uA peak at mid-span | at least -1.4, at most 1.4 | -0.13853 | dB | ss_cold_low_bcs iin_pk=3.162e-06 | -0.13853 | -0.13853 | met on the schematic |
   | output THD once settled, 2 MHz tone at mid-span | at most 1 | 1.0363 | % | ss_cold_low_bcs iin_pk=3.162e-06 | 1.0363 | 1.0363 | missed on the schematic (stretch) |
   | supply current while settled, 1.2 V | at most 1 | 0.70619 | mA | ss_cold_low_bcs iin_pk=3.162e-06 | 0.70619 | 0.70619 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at 0.4 V | at least -1.4, at most 1.4 | -0.13153 | dB | ss_cold_low_bcs iin_pk=3.162e-06 | -0.13153 | -0.13153 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at VDD - 0.4 V | at least -1.4, at most 1.4 | -0.13853 | dB | ss_cold_low_bcs iin_pk=3.162e-06 | -0.13853 | -0.13853 | met on the schematic |
   | swing of VCM while settled (design review, R5) | at most 10 | 2.0197 | mV | ss_cold_low_bcs iin_pk=3.162e-06 | 2.0197 | 2.0197 | met on the schematic |
   | current into IN against the Norton source's setting (design review, R5) | at least -0.2, at most 0.2 | -0.024977 | dB | ss_cold_low_bcs iin_pk=3.162e-06 | -0.024977 | -0.024977 | met on the schematic |
   | settling to within 1 dB after an input step from 1 to 10 uA peak | at most 5 | 3.25 | us | ss_cold_low_bcs | 3.25 | 3.25 | met on the schematic |
   | overshoot beyond the final amplitude after the same step | at most 1 | 5.2779e-07 | dB | ss_cold_low_bcs | 5.2779e-07 | 5.2779e-07 | met on the schematic |

ff_hot_low_wcs: ff, 85 C, 1.08 V, worst-case passives
-----------------------------------------------------

::

   | self-biased generator start-up after a supply ramp with the enable high | at most 5 | 0.42231 | us | ff_hot_low_wcs | 0 | 0.42231 | met on the schematic |
   | gain-control range within 1.0 dB of a best-fit line in dB | at least 24 | 30.85 | dB | ff_hot_low_wcs temp=85 | 30.85 | 34.134 | met on the schematic |
   | gain-control range within 0.5 dB of a best-fit line in dB | at least 30 | 26.198 | dB | ff_hot_low_wcs temp=85 | 26.198 | 29.814 | missed on the schematic (stretch) |
   | spare of the VTOP replica's current source beyond saturation | at least 50 | 283.58 | mV | ff_hot_low_wcs temp=-20 | 283.58 | 324.74 | met on the schematic |
   | detector gain at three times its target against its gain at the target (design review, R4) | at least -10, at most 10 | -4.5203 | % | ff_hot_low_wcs | -4.5203 | -4.5203 | met on the schematic |
   | spread of the integrator's transconductance over the clamp window (design review, R3) | at most 10 | 8.027 | % | ff_hot_low_wcs | 8.027 | 8.027 | met on the schematic |
   | least saturation margin of the integrator's current sources over the clamp window (design review, R3) | at least 50 | 71.89 | mV | ff_hot_low_wcs | 71.89 | 71.89 | met on the schematic |
   | phase margin of each local feedback loop | at least 45 | 70.537 | deg | ff_hot_low_wcs | 70.537 | 111.37 | met on the schematic |
   | loop gain at 1 kHz of the core's VCM replica, so that VCM follows IN's quiescent voltage (design review, T4) | at least 5 | 7.0312 |  | ff_hot_low_wcs | 7.0312 | 7.0312 | met on the schematic |
   | largest gain of each local loop that never reaches 1 and so has no phase margin (beta multiplier, the detector's level-shift, state and follower loops), held 3 dB below 1 | at most 0.7 | 0.53488 |  | ff_hot_low_wcs | 0.056208 | 0.53488 | met on the schematic |
   | settled output amplitude re 5 uA peak, 2 MHz tone, input 1 to 10 uA peak | at least -1.4, at most 1.4 | 0.11971 | dB | ff_hot_low_wcs iin_pk=3.162e-06 | 0.11971 | 0.11971 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span, typical | at least -0.1, at most 0.1 | 0.11971 | dB | ff_hot_low_wcs iin_pk=3.162e-06 | 0.11971 | 0.11971 | missed on the schematic |
   | settled output amplitude re 5 uA peak at mid-span | at least -1.4, at most 1.4 | 0.11971 | dB | ff_hot_low_wcs iin_pk=3.162e-06 | 0.11971 | 0.11971 | met on the schematic |
   | output THD once settled, 2 MHz tone at mid-span | at most 1 | 1.0986 | % | ff_hot_low_wcs iin_pk=3.162e-06 | 1.0986 | 1.0986 | missed on the schematic (stretch) |
   | supply current while settled, 1.2 V | at most 1 | 0.78323 | mA | ff_hot_low_wcs iin_pk=3.162e-06 | 0.78323 | 0.78323 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at 0.4 V | at least -1.4, at most 1.4 | 0.087261 | dB | ff_hot_low_wcs iin_pk=3.162e-06 | 0.087261 | 0.087261 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at VDD - 0.4 V | at least -1.4, at most 1.4 | 0.096027 | dB | ff_hot_low_wcs iin_pk=3.162e-06 | 0.096027 | 0.096027 | met on the schematic |
   | swing of VCM while settled (design review, R5) | at most 10 | 1.4482 | mV | ff_hot_low_wcs iin_pk=3.162e-06 | 1.4482 | 1.4482 | met on the schematic |
   | current into IN against the Norton source's setting (design review, R5) | at least -0.2, at most 0.2 | -0.085622 | dB | ff_hot_low_wcs iin_pk=3.162e-06 | -0.085622 | -0.085622 | met on the schematic |
   | settling to within 1 dB after an input step from 1 to 10 uA peak | at most 5 | 4.25 | us | ff_hot_low_wcs | 4.25 | 4.25 | met on the schematic |
   | overshoot beyond the final amplitude after the same step | at most 1 | 9.6597e-06 | dB | ff_hot_low_wcs | 9.6597e-06 | 9.6597e-06 | met on the schematic |

ff_hot_low_bcs: ff, 85 C, 1.08 V, best-case passives
----------------------------------------------------

::

   | self-biased generator start-up after a supply ramp with the enable high | at most 5 | 0.39828 | us | ff_hot_low_bcs | 0 | 0.39828 | met on the schematic |
   | gain-control range within 1.0 dB of a best-fit line in dB | at least 24 | 31.629 | dB | ff_hot_low_bcs temp=85 | 31.629 | 35.002 | met on the schematic |
   | gain-control range within 0.5 dB of a best-fit line in dB | at least 30 | 26.4 | dB | ff_hot_low_bcs temp=85 | 26.4 | 30.014 | missed on the schematic (stretch) |
   | spare of the VTOP replica's current source beyond saturation | at least 50 | 283.58 | mV | ff_hot_low_bcs temp=-20 | 283.58 | 324.74 | met on the schematic |
   | detector gain at three times its target against its gain at the target (design review, R4) | at least -10, at most 10 | -4.2598 | % | ff_hot_low_bcs | -4.2598 | -4.2598 | met on the schematic |
   | spread of the integrator's transconductance over the clamp window (design review, R3) | at most 10 | 8.1049 | % | ff_hot_low_bcs | 8.1049 | 8.1049 | met on the schematic |
   | least saturation margin of the integrator's current sources over the clamp window (design review, R3) | at least 50 | 69.488 | mV | ff_hot_low_bcs | 69.488 | 69.488 | met on the schematic |
   | phase margin of each local feedback loop | at least 45 | 66.371 | deg | ff_hot_low_bcs | 66.371 | 98.577 | met on the schematic |
   | loop gain at 1 kHz of the core's VCM replica, so that VCM follows IN's quiescent voltage (design review, T4) | at least 5 | 7.5593 |  | ff_hot_low_bcs | 7.5593 | 7.5593 | met on the schematic |
   | largest gain of each local loop that never reaches 1 and so has no phase margin (beta multiplier, the detector's level-shift, state and follower loops), held 3 dB below 1 | at most 0.7 | 0.54905 |  | ff_hot_low_bcs | 0.063427 | 0.54905 | met on the schematic |
   | settled output amplitude re 5 uA peak, 2 MHz tone, input 1 to 10 uA peak | at least -1.4, at most 1.4 | 0.13281 | dB | ff_hot_low_bcs iin_pk=3.162e-06 | 0.13281 | 0.13281 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span, typical | at least -0.1, at most 0.1 | 0.13281 | dB | ff_hot_low_bcs iin_pk=3.162e-06 | 0.13281 | 0.13281 | missed on the schematic |
   | settled output amplitude re 5 uA peak at mid-span | at least -1.4, at most 1.4 | 0.13281 | dB | ff_hot_low_bcs iin_pk=3.162e-06 | 0.13281 | 0.13281 | met on the schematic |
   | output THD once settled, 2 MHz tone at mid-span | at most 1 | 0.7662 | % | ff_hot_low_bcs iin_pk=3.162e-06 | 0.7662 | 0.7662 | met on the schematic (stretch) |
   | supply current while settled, 1.2 V | at most 1 | 0.8289 | mA | ff_hot_low_bcs iin_pk=3.162e-06 | 0.8289 | 0.8289 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at 0.4 V | at least -1.4, at most 1.4 | 0.11824 | dB | ff_hot_low_bcs iin_pk=3.162e-06 | 0.11824 | 0.11824 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at VDD - 0.4 V | at least -1.4, at most 1.4 | 0.1273 | dB | ff_hot_low_bcs iin_pk=3.162e-06 | 0.1273 | 0.1273 | met on the schematic |
   | swing of VCM while settled (design review, R5) | at most 10 | 1.5241 | mV | ff_hot_low_bcs iin_pk=3.162e-06 | 1.5241 | 1.5241 | met on the schematic |
   | current into IN against the Norton source's setting (design review, R5) | at least -0.2, at most 0.2 | -0.050568 | dB | ff_hot_low_bcs iin_pk=3.162e-06 | -0.050568 | -0.050568 | met on the schematic |
   | settling to within 1 dB after an input step from 1 to 10 uA peak | at most 5 | 3.5 | us | ff_hot_low_bcs | 3.5 | 3.5 | met on the schematic |
   | overshoot beyond the final amplitude after the same step | at most 1 | 9.6134e-08 | dB | ff_hot_low_bcs | 9.6134e-08 | 9.6134e-08 | met on the schematic |

Input step at the other crossings
---------------------------------

::

   | settling to within 1 dB after an input step from 1 to 10 uA peak | at most 5 | 3.75 | us | tt_cold_low_wcs | 3.75 | 3.75 | met on the schematic |
   | overshoot beyond the final amplitude after the same step | at most 1 | 5.9329e-07 | dB | tt_cold_low_wcs | 5.9329e-07 | 5.9329e-07 | met on the schematic |
   | settling to within 1 dB after an input step from 1 to 10 uA peak | at most 5 | 2.75 | us | tt_cold_low_bcs | 2.75 | 2.75 | met on the schematic |
   | overshoot beyond the final amplitude after the same step | at most 1 | 3.2344e-07 | dB | tt_cold_low_bcs | 3.2344e-07 | 3.2344e-07 | met on the schematic |
   | settling to within 1 dB after an input step from 1 to 10 uA peak | at most 5 | 3 | us | tt_cold_high_wcs | 3 | 3 | met on the schematic |
   | overshoot beyond the final amplitude after the same step | at most 1 | 0.0019005 | dB | tt_cold_high_wcs | 0.0019005 | 0.0019005 | met on the schematic |
   | settling to within 1 dB after an input step from 1 to 10 uA peak | at most 5 | 2 | us | tt_cold_high_bcs | 2 | 2 | met on the schematic |
   | overshoot beyond the final amplitude after the same step | at most 1 | 0.020397 | dB | tt_cold_high_bcs | 0.020397 | 0.020397 | met on the schematic |
   | settling to within 1 dB after an input step from 1 to 10 uA peak | at most 5 | 4.5 | us | tt_hot_low_wcs | 4.5 | 4.5 | met on the schematic |
   | overshoot beyond the final amplitude after the same step | at most 1 | 6.5626e-06 | dB | tt_hot_low_wcs | 6.5626e-06 | 6.5626e-06 | met on the schematic |
   | settling to within 1 dB after an input step from 1 to 10 uA peak | at most 5 | 3.5 | us | tt_hot_low_bcs | 3.5 | 3.5 | met on the schematic |
   | overshoot beyond the final amplitude after the same step | at most 1 | 4.2626e-07 | dB | tt_hot_low_bcs | 4.2626e-07 | 4.2626e-07 | met on the schematic |
   | settling to within 1 dB after an input step from 1 to 10 uA peak | at most 5 | 4 | us | tt_hot_high_wcs | 4 | 4 | met on the schematic |
   | overshoot beyond the final amplitude after the same step | at most 1 | 0.0004199 | dB | tt_hot_high_wcs | 0.0004199 | 0.0004199 | met on the schematic |
   | settling to within 1 dB after an input step from 1 to 10 uA peak | at most 5 | 3 | us | tt_hot_high_bcs | 3 | 3 | met on the schematic |
   | overshoot beyond the final amplitude after the same step | at most 1 | 0.0022561 | dB | tt_hot_high_bcs | 0.0022561 | 0.0022561 | met on the schematic |
   | settling to within 1 dB after an input step from 1 to 10 uA peak | at most 5 | 3.125 | us | ss_cold_high_wcs | 3.125 | 3.125 | met on the schematic |
   | overshoot beyond the final amplitude after the same step | at most 1 | 0.0002197 | dB | ss_cold_high_wcs | 0.0002197 | 0.0002197 | met on the schematic |
   | settling to within 1 dB after an input step from 1 to 10 uA peak | at most 5 | 2.25 | us | ss_cold_high_bcs | 2.25 | 2.25 | met on the schematic |
   | overshoot beyond the final amplitude after the same step | at most 1 | 0.00074452 | dB | ss_cold_high_bcs | 0.00074452 | 0.00074452 | met on the schematic |
   | settling to within 1 dB after an input step from 1 to 10 uA peak | at most 5 | 4.5 | us | ss_hot_low_wcs | 4.5 | 4.5 | met on the schematic |
   | overshoot beyond the final amplitude after the same step | at most 1 | 7.3009e-06 | dB | ss_hot_low_wcs | 7.3009e-06 | 7.3009e-06 | met on the schematic |
   | settling to within 1 dB after an input step from 1 to 10 uA peak | at most 5 | 3.75 | us | ss_hot_low_bcs | 3.75 | 3.75 | met on the schematic |
   | overshoot beyond the final amplitude after the same step | at most 1 | 1.623e-07 | dB | ss_hot_low_bcs | 1.623e-07 | 1.623e-07 | met on the schematic |
   | settling to within 1 dB after an input step from 1 to 10 uA peak | at most 5 | 4 | us | ss_hot_high_wcs | 4 | 4 | met on the schematic |
   | overshoot beyond the final amplitude after the same step | at most 1 | 5.7543e-05 | dB | ss_hot_high_wcs | 5.7543e-05 | 5.7543e-05 | met on the schematic |
   | settling to within 1 dB after an input step from 1 to 10 uA peak | at most 5 | 3 | us | ss_hot_high_bcs | 3 | 3 | met on the schematic |
   | overshoot beyond the final amplitude after the same step | at most 1 | 6.1745e-06 | dB | ss_hot_high_bcs | 6.1745e-06 | 6.1745e-06 | met on the schematic |
   | settling to within 1 dB after an input step from 1 to 10 uA peak | at most 5 | 3.25 | us | ff_cold_low_wcs | 3.25 | 3.25 | met on the schematic |
   | overshoot beyond the final amplitude after the same step | at most 1 | 5.5643e-06 | dB | ff_cold_low_wcs | 5.5643e-06 | 5.5643e-06 | met on the schematic |
   | settling to within 1 dB after an input step from 1 to 10 uA peak | at most 5 | 2.5 | us | ff_cold_low_bcs | 2.5 | 2.5 | met on the schematic |
   | overshoot beyond the final amplitude after the same step | at most 1 | 6.3057e-05 | dB | ff_cold_low_bcs | 6.3057e-05 | 6.3057e-05 | met on the schematic |
   | settling to within 1 dB after an input step from 1 to 10 uA peak | at most 5 | 2.75 | us | ff_cold_high_wcs | 2.75 | 2.75 | met on the schematic |
   | overshoot beyond the final amplitude after the same step | at most 1 | 0.0051127 | dB | ff_cold_high_wcs | 0.0051127 | 0.0051127 | met on the schematic |
   | settling to within 1 dB after an input step from 1 to 10 uA peak | at most 5 | 2 | us | ff_cold_high_bcs | 2 | 2 | met on the schematic |
   | overshoot beyond the final amplitude after the same step | at most 1 | 0.052111 | dB | ff_cold_high_bcs | 0.052111 | 0.052111 | met on the schematic |
   | settling to within 1 dB after an input step from 1 to 10 uA peak | at most 5 | 4 | us | ff_hot_high_wcs | 4 | 4 | met on the schematic |
   | overshoot beyond the final amplitude after the same step | at most 1 | 0.00088713 | dB | ff_hot_high_wcs | 0.00088713 | 0.00088713 | met on the schematic |
   | settling to within 1 dB after an input step from 1 to 10 uA peak | at most 5 | 3 | us | ff_hot_high_bcs | 3 | 3 | met on the schematic |
   | overshoot beyond the final amplitude after the same step | at most 1 | 0.012925 | dB | ff_hot_high_bcs | 0.012925 | 0.012925 | met on the schematic |
