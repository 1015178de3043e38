* extracted: the loads' fingers, one listed source first, and the clamp, all on load_well
.subckt vfc_core vdd vss vg run slow drain_a drain_b
X0 vdd drain_a drain_a load_well sky130_fd_pr__pfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X1 drain_b drain_b vdd load_well sky130_fd_pr__pfet_01v8
+ ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X2 drain_b run vdd load_well sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 drain_b drain_a sink_a sink_a sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 drain_a drain_b sink_b sink_b sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X5 sink_a run sink_b vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X6 vdd load_well vss sky130_fd_pr__res_high_po_0p35 l=12
X7 load_well vdd sky130_fd_pr__cap_mim_m3_1 l=5.3 w=5.3
C0 drain_a load_well 1.2e-15
.ends vfc_core
