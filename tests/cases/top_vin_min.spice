* a top level with its input span
.param vin_min=0.25

.subckt vfc vdd vss vin en slow fout
.ends
