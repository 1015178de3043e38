.include vfc_pair.spice
.include vfc_multivibrator.spice

.subckt vfc_core vdd vss vg en slow drain_a drain_b
xpair vdd vss vg sink_a sink_b vfc_pair
xmultivibrator vdd vss sink_a sink_b slow en drain_a drain_b vfc_multivibrator
.ends
