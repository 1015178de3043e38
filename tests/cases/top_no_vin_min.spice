* a top level that forgot its input span
.param vin_max=0.75

.subckt vfc vdd vss vin en slow fout
.ends
