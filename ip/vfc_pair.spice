* placeholder, to be designed
.subckt vfc_pair vdd vss vg sink_a sink_b
.ends
