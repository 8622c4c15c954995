* Quadratic cell
.subckt agc_sqcell VDDQ VSS VTOP IN OUT
* squaring devices: 15 um2 for 1.2 % feedthrough (sigma) per multiplier, against 1.3 % at
* 6u/2.5u; Vov near 0.1 V at Io (gm/ID 14 at L = 3u, tt table)
xm1 IN IN VSS VSS sg13_lv_nmos w=5u l=3u
xm2 VDDQ VTOP IN VSS sg13_lv_nmos w=5u l=3u
xm3 MID IN VSS VSS sg13_lv_nmos w=5u l=3u

* cascode M3 from VTOP so that its drain does not follow OUT
* W/L = 8 keeps VGS small: a copy of M2 here let M3 fall into triode at 3 Io, ff_hot
xm4 OUT VTOP MID VSS sg13_lv_nmos w=4u l=0.5u
.ends agc_sqcell
