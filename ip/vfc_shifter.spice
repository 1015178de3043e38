* placeholder, to be designed
.subckt vfc_shifter vdd vss vin vg
.ends
