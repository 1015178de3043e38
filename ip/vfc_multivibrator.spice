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
* four equal units, two each way round, so that sink_a and sink_b each have two top and two bottom plates
xfast1 sink_a sink_b sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xfast2 sink_a sink_b sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xfast3 sink_b sink_a sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xfast4 sink_b sink_a sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
* switches near 70 ohm by hand estimate, so the drop at full scale stays under a tenth of the swing
xswitch_a sink_a slow slow_a vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xswitch_b sink_b slow slow_b vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* c_slow sized from the simulated gain ratios of ss_cold and ss_hot, not from the capacitor ratio
* 41 units of c_fast's size, 21 and 20 each way round
xslow1 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow2 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow3 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow4 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow5 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow6 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow7 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow8 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow9 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow10 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow11 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow12 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow13 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow14 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow15 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow16 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow17 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow18 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow19 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow20 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow21 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow22 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow23 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow24 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow25 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow26 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow27 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow28 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow29 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow30 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow31 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow32 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow33 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow34 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow35 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow36 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow37 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow38 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow39 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow40 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41
xslow41 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41

* enable clamp
* while en is low, drain_b is held at vdd so that driver a conducts, and the capacitor is shorted,
* so the first ramp after en rises starts at zero rather than at a full load vsg
xclamp drain_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshort sink_a en sink_b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
