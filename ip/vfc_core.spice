.include vfc_pair.spice
.include vfc_multivibrator.spice
.include vfc_wellbias.spice

.subckt vfc_core vdd vss vg run slow drain_a drain_b
xpair vdd vss vg sink_a sink_b vfc_pair
xmultivibrator vdd vss sink_a sink_b slow run load_well drain_a drain_b vfc_multivibrator
xwellbias vdd vss load_well vfc_wellbias
.ends
