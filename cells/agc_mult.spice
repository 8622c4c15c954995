* Four-quadrant current multiplier
.include agc_sqcell.spice

.subckt agc_mult VDDQ VSS VTOP INA INB INC IND OUTP OUTQ
* common-centroid quad: INA +(x+y), INB -(x+y), INC +(x-y), IND -(x-y)
xa VDDQ VSS VTOP INA OUTP agc_sqcell
xb VDDQ VSS VTOP INB OUTP agc_sqcell
xc VDDQ VSS VTOP INC OUTQ agc_sqcell
xd VDDQ VSS VTOP IND OUTQ agc_sqcell
.ends agc_mult
