Crossings
=========

Each block's shortest bench and the whole loop at mid-span (2 MHz tone, 3.16 uA peak)
were run at the crossings of the specification's ranges, outside CI, by ``make crossings``
(``signoff sim benches/crossings/crossings.toml``) on commit 1be0f72: the gain core extracted from its
layout, the other blocks as schematics. The tables are signoff's own, one for each
crossing, and keep every row that was missed. A row with a temperature list runs at both
ends of the range at the crossing's process and supply.

ss_cold_wcs: ss, -20 C, 1.08 V, worst-case passives
---------------------------------------------------

::

   | self-biased generator start-up after a supply ramp with the enable high | at most 5 | 2.2618 | us | ss_cold_wcs | 1.2312 | 2.2618 | met on the schematic |
   | gain-control range within 1.0 dB of a best-fit line in dB | at least 24 | 33.664 | dB | ss_cold_wcs temp=85 | 33.664 | 33.806 | met on the schematic |
   | gain-control range within 0.5 dB of a best-fit line in dB | at least 30 | 28.365 | dB | ss_cold_wcs temp=-20 | 28.365 | 30.16 | missed on the schematic (stretch) |
   | spare of the VTOP replica's current source beyond saturation | at least 50 | 132.39 | mV | ss_cold_wcs temp=-20 | 132.39 | 165.45 | met on the schematic |
   | detector gain at three times its target against its gain at the target (design review, R4) | at least -10, at most 10 | -0.73168 | % | ss_cold_wcs | -0.73168 | -0.73168 | met on the schematic |
   | spread of the integrator's transconductance over the clamp window (design review, R3) | at most 10 | 7.4099 | % | ss_cold_wcs | 7.4099 | 7.4099 | met on the schematic |
   | least saturation margin of the integrator's current sources over the clamp window (design review, R3) | at least 50 | 71.821 | mV | ss_cold_wcs | 71.821 | 71.821 | met on the schematic |
   | phase margin of each local feedback loop | at least 45 | 68.379 | deg | ss_cold_wcs | 68.379 | 99.132 | met on the schematic |
   | loop gain at 1 kHz of the core's VCM replica, so that VCM follows IN's quiescent voltage (design review, T4) | at least 5 | 11.225 |  | ss_cold_wcs | 11.225 | 11.225 | met on the schematic |
   | largest gain of each local loop that never reaches 1 and so has no phase margin (beta multiplier, the detector's level-shift, state and follower loops), held 3 dB below 1 | at most 0.7 | 0.53772 |  | ss_cold_wcs | 0.014294 | 0.53772 | met on the schematic |
   | settled output amplitude re 5 uA peak, 2 MHz tone, input 1 to 10 uA peak | at least -1.4, at most 1.4 | -0.36038 | dB | ss_cold_wcs iin_pk=3.162e-06 | -0.36038 | -0.36038 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span, typical | at least -0.1, at most 0.1 | -0.36038 | dB | ss_cold_wcs iin_pk=3.162e-06 | -0.36038 | -0.36038 | missed on the schematic |
   | settled output amplitude re 5 uA peak at mid-span | at least -1.4, at most 1.4 | -0.36038 | dB | ss_cold_wcs iin_pk=3.162e-06 | -0.36038 | -0.36038 | met on the schematic |
   | output THD once settled, 2 MHz tone at mid-span | at most 1 | 2.2068 | % | ss_cold_wcs iin_pk=3.162e-06 | 2.2068 | 2.2068 | missed on the schematic (stretch) |
   | supply current while settled, 1.2 V | at most 1 | 0.65168 | mA | ss_cold_wcs iin_pk=3.162e-06 | 0.65168 | 0.65168 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at 0.4 V | at least -1.4, at most 1.4 | -0.34734 | dB | ss_cold_wcs iin_pk=3.162e-06 | -0.34734 | -0.34734 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at VDD - 0.4 V | at least -1.4, at most 1.4 | -0.36038 | dB | ss_cold_wcs iin_pk=3.162e-06 | -0.36038 | -0.36038 | met on the schematic |
   | swing of VCM while settled (design review, R5) | at most 10 | 2.1011 | mV | ss_cold_wcs iin_pk=3.162e-06 | 2.1011 | 2.1011 | met on the schematic |
   | current into IN against the Norton source's setting (design review, R5) | at least -0.2, at most 0.2 | -0.027662 | dB | ss_cold_wcs iin_pk=3.162e-06 | -0.027662 | -0.027662 | met on the schematic |

ss_cold_bcs: ss, -20 C, 1.08 V, best-case passives
--------------------------------------------------

::

   | self-biased generator start-up after a supply ramp with the enable high | at most 5 | 1.394 | us | ss_cold_bcs | 0.58684 | 1.394 | met on the schematic |
   | gain-control range within 1.0 dB of a best-fit line in dB | at least 24 | 32.572 | dB | ss_cold_bcs temp=85 | 32.572 | 34.905 | met on the schematic |
   | gain-control range within 0.5 dB of a best-fit line in dB | at least 30 | 29.059 | dB | ss_cold_bcs temp=85 | 29.059 | 30.102 | missed on the schematic (stretch) |
   | spare of the VTOP replica's current source beyond saturation | at least 50 | 132.39 | mV | ss_cold_bcs temp=-20 | 132.39 | 165.45 | met on the schematic |
   | detector gain at three times its target against its gain at the target (design review, R4) | at least -10, at most 10 | -0.28751 | % | ss_cold_bcs | -0.28751 | -0.28751 | met on the schematic |
   | spread of the integrator's transconductance over the clamp window (design review, R3) | at most 10 | 6.8831 | % | ss_cold_bcs | 6.8831 | 6.8831 | met on the schematic |
   | least saturation margin of the integrator's current sources over the clamp window (design review, R3) | at least 50 | 64.144 | mV | ss_cold_bcs | 64.144 | 64.144 | met on the schematic |
   | phase margin of each local feedback loop | at least 45 | 65.602 | deg | ss_cold_bcs | 65.602 | 99.505 | met on the schematic |
   | loop gain at 1 kHz of the core's VCM replica, so that VCM follows IN's quiescent voltage (design review, T4) | at least 5 | 11.625 |  | ss_cold_bcs | 11.625 | 11.625 | met on the schematic |
   | largest gain of each local loop that never reaches 1 and so has no phase margin (beta multiplier, the detector's level-shift, state and follower loops), held 3 dB below 1 | at most 0.7 | 0.54829 |  | ss_cold_bcs | 0.013384 | 0.54829 | met on the schematic |
   | settled output amplitude re 5 uA peak, 2 MHz tone, input 1 to 10 uA peak | at least -1.4, at most 1.4 | -0.43651 | dB | ss_cold_bcs iin_pk=3.162e-06 | -0.43651 | -0.43651 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span, typical | at least -0.1, at most 0.1 | -0.43651 | dB | ss_cold_bcs iin_pk=3.162e-06 | -0.43651 | -0.43651 | missed on the schematic |
   | settled output amplitude re 5 uA peak at mid-span | at least -1.4, at most 1.4 | -0.43651 | dB | ss_cold_bcs iin_pk=3.162e-06 | -0.43651 | -0.43651 | met on the schematic |
   | output THD once settled, 2 MHz tone at mid-span | at most 1 | 1.0881 | % | ss_cold_bcs iin_pk=3.162e-06 | 1.0881 | 1.0881 | missed on the schematic (stretch) |
   | supply current while settled, 1.2 V | at most 1 | 0.68191 | mA | ss_cold_bcs iin_pk=3.162e-06 | 0.68191 | 0.68191 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at 0.4 V | at least -1.4, at most 1.4 | -0.43001 | dB | ss_cold_bcs iin_pk=3.162e-06 | -0.43001 | -0.43001 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at VDD - 0.4 V | at least -1.4, at most 1.4 | -0.43651 | dB | ss_cold_bcs iin_pk=3.162e-06 | -0.43651 | -0.43651 | met on the schematic |
   | swing of VCM while settled (design review, R5) | at most 10 | 1.9686 | mV | ss_cold_bcs iin_pk=3.162e-06 | 1.9686 | 1.9686 | met on the schematic |
   | current into IN against the Norton source's setting (design review, R5) | at least -0.2, at most 0.2 | -0.024392 | dB | ss_cold_bcs iin_pk=3.162e-06 | -0.024392 | -0.024392 | met on the schematic |

ff_hot_low_wcs: ff, 85 C, 1.08 V, worst-case passives
-----------------------------------------------------

::

   | self-biased generator start-up after a supply ramp with the enable high | at most 5 | 0.64766 | us | ff_hot_low_wcs | 0 | 0.64766 | met on the schematic |
   | gain-control range within 1.0 dB of a best-fit line in dB | at least 24 | 32.196 | dB | ff_hot_low_wcs temp=85 | 32.196 | 34.158 | met on the schematic |
   | gain-control range within 0.5 dB of a best-fit line in dB | at least 30 | 26.238 | dB | ff_hot_low_wcs temp=85 | 26.238 | 29.105 | missed on the schematic (stretch) |
   | spare of the VTOP replica's current source beyond saturation | at least 50 | 282.23 | mV | ff_hot_low_wcs temp=-20 | 282.23 | 315.8 | met on the schematic |
   | detector gain at three times its target against its gain at the target (design review, R4) | at least -10, at most 10 | -4.5865 | % | ff_hot_low_wcs | -4.5865 | -4.5865 | met on the schematic |
   | spread of the integrator's transconductance over the clamp window (design review, R3) | at most 10 | 7.9589 | % | ff_hot_low_wcs | 7.9589 | 7.9589 | met on the schematic |
   | least saturation margin of the integrator's current sources over the clamp window (design review, R3) | at least 50 | 68.598 | mV | ff_hot_low_wcs | 68.598 | 68.598 | met on the schematic |
   | phase margin of each local feedback loop | at least 45 | 69.56 | deg | ff_hot_low_wcs | 69.56 | 117.99 | met on the schematic |
   | loop gain at 1 kHz of the core's VCM replica, so that VCM follows IN's quiescent voltage (design review, T4) | at least 5 | 6.8793 |  | ff_hot_low_wcs | 6.8793 | 6.8793 | met on the schematic |
   | largest gain of each local loop that never reaches 1 and so has no phase margin (beta multiplier, the detector's level-shift, state and follower loops), held 3 dB below 1 | at most 0.7 | 0.53488 |  | ff_hot_low_wcs | 0.056418 | 0.53488 | met on the schematic |
   | settled output amplitude re 5 uA peak, 2 MHz tone, input 1 to 10 uA peak | at least -1.4, at most 1.4 | 0.47782 | dB | ff_hot_low_wcs iin_pk=3.162e-06 | 0.47782 | 0.47782 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span, typical | at least -0.1, at most 0.1 | 0.47782 | dB | ff_hot_low_wcs iin_pk=3.162e-06 | 0.47782 | 0.47782 | missed on the schematic |
   | settled output amplitude re 5 uA peak at mid-span | at least -1.4, at most 1.4 | 0.47782 | dB | ff_hot_low_wcs iin_pk=3.162e-06 | 0.47782 | 0.47782 | met on the schematic |
   | output THD once settled, 2 MHz tone at mid-span | at most 1 | 1.8025 | % | ff_hot_low_wcs iin_pk=3.162e-06 | 1.8025 | 1.8025 | missed on the schematic (stretch) |
   | supply current while settled, 1.2 V | at most 1 | 0.80537 | mA | ff_hot_low_wcs iin_pk=3.162e-06 | 0.80537 | 0.80537 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at 0.4 V | at least -1.4, at most 1.4 | 0.45381 | dB | ff_hot_low_wcs iin_pk=3.162e-06 | 0.45381 | 0.45381 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at VDD - 0.4 V | at least -1.4, at most 1.4 | 0.46293 | dB | ff_hot_low_wcs iin_pk=3.162e-06 | 0.46293 | 0.46293 | met on the schematic |
   | swing of VCM while settled (design review, R5) | at most 10 | 1.438 | mV | ff_hot_low_wcs iin_pk=3.162e-06 | 1.438 | 1.438 | met on the schematic |
   | current into IN against the Norton source's setting (design review, R5) | at least -0.2, at most 0.2 | -0.092668 | dB | ff_hot_low_wcs iin_pk=3.162e-06 | -0.092668 | -0.092668 | met on the schematic |

ff_hot_low_bcs: ff, 85 C, 1.08 V, best-case passives
----------------------------------------------------

::

   | self-biased generator start-up after a supply ramp with the enable high | at most 5 | 0.60979 | us | ff_hot_low_bcs | 0 | 0.60979 | met on the schematic |
   | gain-control range within 1.0 dB of a best-fit line in dB | at least 24 | 32.826 | dB | ff_hot_low_bcs temp=85 | 32.826 | 35.023 | met on the schematic |
   | gain-control range within 0.5 dB of a best-fit line in dB | at least 30 | 26.323 | dB | ff_hot_low_bcs temp=85 | 26.323 | 30.033 | missed on the schematic (stretch) |
   | spare of the VTOP replica's current source beyond saturation | at least 50 | 282.23 | mV | ff_hot_low_bcs temp=-20 | 282.23 | 315.79 | met on the schematic |
   | detector gain at three times its target against its gain at the target (design review, R4) | at least -10, at most 10 | -4.0988 | % | ff_hot_low_bcs | -4.0988 | -4.0988 | met on the schematic |
   | spread of the integrator's transconductance over the clamp window (design review, R3) | at most 10 | 8.0014 | % | ff_hot_low_bcs | 8.0014 | 8.0014 | met on the schematic |
   | least saturation margin of the integrator's current sources over the clamp window (design review, R3) | at least 50 | 63.595 | mV | ff_hot_low_bcs | 63.595 | 63.595 | met on the schematic |
   | phase margin of each local feedback loop | at least 45 | 62.468 | deg | ff_hot_low_bcs | 62.468 | 101.26 | met on the schematic |
   | loop gain at 1 kHz of the core's VCM replica, so that VCM follows IN's quiescent voltage (design review, T4) | at least 5 | 7.5152 |  | ff_hot_low_bcs | 7.5152 | 7.5152 | met on the schematic |
   | largest gain of each local loop that never reaches 1 and so has no phase margin (beta multiplier, the detector's level-shift, state and follower loops), held 3 dB below 1 | at most 0.7 | 0.54905 |  | ff_hot_low_bcs | 0.06921 | 0.54905 | met on the schematic |
   | settled output amplitude re 5 uA peak, 2 MHz tone, input 1 to 10 uA peak | at least -1.4, at most 1.4 | 0.40993 | dB | ff_hot_low_bcs iin_pk=3.162e-06 | 0.40993 | 0.40993 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span, typical | at least -0.1, at most 0.1 | 0.40993 | dB | ff_hot_low_bcs iin_pk=3.162e-06 | 0.40993 | 0.40993 | missed on the schematic |
   | settled output amplitude re 5 uA peak at mid-span | at least -1.4, at most 1.4 | 0.40993 | dB | ff_hot_low_bcs iin_pk=3.162e-06 | 0.40993 | 0.40993 | met on the schematic |
   | output THD once settled, 2 MHz tone at mid-span | at most 1 | 2.2114 | % | ff_hot_low_bcs iin_pk=3.162e-06 | 2.2114 | 2.2114 | missed on the schematic (stretch) |
   | supply current while settled, 1.2 V | at most 1 | 0.85434 | mA | ff_hot_low_bcs iin_pk=3.162e-06 | 0.85434 | 0.85434 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at 0.4 V | at least -1.4, at most 1.4 | 0.39977 | dB | ff_hot_low_bcs iin_pk=3.162e-06 | 0.39977 | 0.39977 | met on the schematic |
   | settled output amplitude re 5 uA peak at mid-span with OUT held at VDD - 0.4 V | at least -1.4, at most 1.4 | 0.40877 | dB | ff_hot_low_bcs iin_pk=3.162e-06 | 0.40877 | 0.40877 | met on the schematic |
   | swing of VCM while settled (design review, R5) | at most 10 | 1.5056 | mV | ff_hot_low_bcs iin_pk=3.162e-06 | 1.5056 | 1.5056 | met on the schematic |
   | current into IN against the Norton source's setting (design review, R5) | at least -0.2, at most 0.2 | -0.050601 | dB | ff_hot_low_bcs iin_pk=3.162e-06 | -0.050601 | -0.050601 | met on the schematic |
