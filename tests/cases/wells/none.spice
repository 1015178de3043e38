* the loads in the vdd n-well, as drawn before the load well
.subckt vfc_core vdd vss vg run slow drain_a drain_b
X0 vdd drain_a drain_a vdd sky130_fd_pr__pfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X1 drain_b drain_b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X2 drain_b run vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 vdd load_well vss sky130_fd_pr__res_high_po_0p35 l=12
C0 drain_a load_well 1.2e-15
.ends vfc_core
