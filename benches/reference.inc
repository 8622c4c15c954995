* bench reference current

* This is the one trim of the testbenches, chosen so that the typical mid-span
* output is 5.0 uA. It is a Norton source with 20 Mohm to ground, as the
* radio's reference, and keeps flowing while EN is low. The pin sits at 0.57 V
* at tt and 0.70 V at ss, -20 C, 1.08 V, so 3.20 and 3.19 uA reach it.
.param iref_bench = 3.226u
iref 0 iref_src {iref_bench}
rref iref_src 0 20meg
* source capacitance, which also keeps a transient from zero state solvable at the pin
cref iref_src 0 1p
vref_probe iref_src iref 0
