* bench reference current

* This is the one trim of the testbenches, chosen so that the typical mid-span
* output is 5.0 uA. It is a Norton source with 20 Mohm to ground, as the
* radio's reference, and keeps flowing while EN is low. The pin sits at 0.57 V
* at tt and 0.70 V at ss, -20 C, 1.08 V, so 3.20 and 3.19 uA reach it.
.param iref_bench = 3.226u
iref 0 iref_src {iref_bench}
rref iref_src 0 20meg
* source capacitance, which also keeps a transient from zero state solvable at the pin
* With 1 pF against 20 Mohm the bandwidth bench's transient from zero state
* stopped on a too small timestep at this node at ff, -20 C.
cref iref_src 0 10p
vref_probe iref_src iref 0
