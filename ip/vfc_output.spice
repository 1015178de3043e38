* placeholder, to be designed
.subckt vfc_output vdd vss drain_a drain_b en fout
.ends
