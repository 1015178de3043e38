* the loads and the clamp in a subcircuit of their own, their bulk on its port load_well
.subckt vfc_multivibrator vdd vss sink_a sink_b slow run load_well drain_a drain_b
xload_a drain_a drain_a vdd load_well sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8
xload_b drain_b drain_b vdd load_well sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8
xdriver_a drain_a drain_b sink_a sink_a sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
xdriver_b drain_b drain_a sink_b sink_b sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
xclamp drain_b run vdd load_well sky130_fd_pr__pfet_01v8 w=2 l=0.15
xshort sink_a run sink_b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends

.subckt vfc_wellbias vdd vss load_well
xtop vdd load_well vss sky130_fd_pr__res_high_po_0p35 l=12
xdecap load_well vdd sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
.ends

.subckt vfc_core vdd vss vg run slow drain_a drain_b
xmultivibrator vdd vss sink_a sink_b slow run load_well drain_a drain_b vfc_multivibrator
xwellbias vdd vss load_well vfc_wellbias
.ends
