.subckt vfc_multivibrator vdd vss sink_a sink_b slow en drain_a drain_b

* loads
* 7.7 uA/um at full scale. At the bottom of the span the loads must stay far enough into
* inversion to keep the loop gain above one: at 16 um the core stops at vin_min at ff_cold.
* Wider would give the sinks headroom at ss_cold.
xload_a drain_a drain_a vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=8 ad=1.89 as=2.36 pd=15.32 ps=19.15
xload_b drain_b drain_b vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=8 ad=1.89 as=2.36 pd=15.32 ps=19.15

* drivers
* 2.5 uA/um at full scale. 40 um against 32 lowers vgs at ss_cold and brings the gain ratio of
* ss_cold and ss_hot closer; more adds gate charge on the drains and slows the regeneration.
* Each sits in its own isolated p-well with the body on its source.
xdriver_a drain_a drain_b sink_a sink_a sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xdriver_b drain_b drain_a sink_b sink_b sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* timing capacitors
* c_fast of 0.25 pF sets the full-scale core near 320 MHz at tt and 164 MHz at ss_hot; smaller
* couples the sources too weakly and the core stops at vin_min at ff_cold
xfast sink_a sink_b sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* switches near 70 ohm by hand estimate, so the drop at full scale stays under a tenth of the swing
xswitch_a sink_a slow slow_a vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xswitch_b sink_b slow slow_b vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* c_slow sized from the simulated gain ratios of ss_cold and ss_hot, not from the capacitor ratio
xslow slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=35.6 l=35.6

* enable clamp
* while en is low, drain_b is held at vdd so that driver a conducts, and the capacitor is shorted,
* so the first ramp after en rises starts at zero rather than at a full load vsg
xclamp drain_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshort sink_a en sink_b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
