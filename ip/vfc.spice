* pair overdrive near 0.33 V at vin_min at tt and 0.26 V at ss_cold, so Is moves about 5:1 over the span
.param vin_min=0.17

.subckt vfc vdd vss vin en slow fout
xshifter vdd vss vin vg vfc_shifter
xcore vdd vss vg run slow drain_a drain_b vfc_core
xoutput vdd vss drain_a drain_b en run fout vfc_output
.ends
