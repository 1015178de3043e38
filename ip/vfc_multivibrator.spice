.subckt vfc_multivibrator vdd vss sink_a sink_b slow en drain_a drain_b

* loads
xload_a drain_a drain_a vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xload_b drain_b drain_b vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

* drivers
* each sits in its own isolated p-well with the body on its source, which saves the body effect
* in the headroom at ss_cold
xdriver_a drain_a drain_b sink_a sink_a sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xdriver_b drain_b drain_a sink_b sink_b sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

* timing capacitors
xfast sink_a sink_b sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xswitch_a sink_a slow slow_a vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=5.29 ps=10.58
xswitch_b sink_b slow slow_b vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=5.29 ps=10.58
xslow slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5

* enable clamp
xclamp drain_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimate
csink_a sink_a vss 5f
csink_b sink_b vss 5f
cdrain_a drain_a vss 3f
cdrain_b drain_b vss 3f
cslow_a slow_a vss 10f
cslow_b slow_b vss 10f

* p-well to deep n-well estimate
cwell_a sink_a vss 10f
cwell_b sink_b vss 10f
.ends
