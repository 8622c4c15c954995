* bench reference current

* This is the one trim of the testbenches, chosen so that the typical mid-span
* output is 5.0 uA. It is a Norton source with 1 Mohm to ground, as the radio's
* reference, and keeps flowing while EN is low. About 0.55 uA of it stays in
* the shunt at the pin's voltage.
.param iref_bench = 3.77u
iref 0 iref_src {iref_bench}
rref iref_src 0 1meg
* source capacitance, which also keeps a transient from zero state solvable at the pin
cref iref_src 0 1p
vref_probe iref_src iref 0
