.param vin_min=0.3

.subckt vfc vdd vss vin en slow fout
xshifter vdd vss vin vg vfc_shifter
xcore vdd vss vg en slow drain_a drain_b vfc_core
xoutput vdd vss drain_a drain_b en fout vfc_output
.ends
