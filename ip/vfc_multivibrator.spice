* placeholder, to be designed
.subckt vfc_multivibrator vdd vss sink_a sink_b slow en drain_a drain_b
.ends
