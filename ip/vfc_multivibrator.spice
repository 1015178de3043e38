.subckt vfc_multivibrator vdd vss sink_a sink_b slow run load_well drain_a drain_b

* loads
* 16 um for the full scale at ss_hot. 20 um stops the core at mid-scale at ff_hot and
* at full scale at ss_cold, 13 um leaves ss_hot under 80 MHz with the drawn wiring.
* their n-well is forward-biased from load_well, which lowers their threshold where the
* supply is short, at ss_cold, and far less at 125 c
xload_a drain_a drain_a vdd load_well sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xload_b drain_b drain_b vdd load_well sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* drivers
* 2.5 uA/um at full scale. 40 um against 32 lowers vgs at ss_cold and brings the gain ratio of
* ss_cold and ss_hot closer; more adds gate charge on the drains and slows the regeneration.
* Each sits in its own isolated p-well with the body on its source.
xdriver_a drain_a drain_b sink_a sink_a sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xdriver_b drain_b drain_a sink_b sink_b sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* timing capacitors
* four 5.3 um units of c_fast. the capacitor must outweigh the drain capacitance for the core to
* regenerate, which 5 um units no longer did at the ss_cold top, where the sinks are in triode,
* nor at mid-scale at ff_hot with less aid. more costs full scale at ss_hot.
* two units each way round, so that sink_a and sink_b each have two top and two bottom plates
xfast1 sink_a sink_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xfast2 sink_a sink_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xfast3 sink_b sink_a sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xfast4 sink_b sink_a sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
* switches
* lvt, because at ff_hot the sources sit near 0.9 v and an nfet_01v8 gate at 1.62 v barely
* turns on, which left the slow range running at 2.4 times a tenth of the fast one
xswitch_a sink_a slow slow_a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xswitch_b sink_b slow slow_b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* c_slow sized from the simulated gain ratios, not from the capacitor ratio
* 41 units of c_fast's size, 21 one way round and 20 the other
xslow1 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow2 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow3 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow4 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow5 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow6 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow7 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow8 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow9 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow10 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow11 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow12 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow13 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow14 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow15 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow16 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow17 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow18 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow19 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow20 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow21 slow_a slow_b sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow22 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow23 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow24 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow25 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow26 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow27 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow28 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow29 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow30 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow31 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow32 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow33 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow34 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow35 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow36 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow37 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow38 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow39 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow40 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xslow41 slow_b slow_a sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3

* enable clamp
* while run is low, drain_b is held at vdd so that driver a conducts, and the capacitor is shorted,
* so the first ramp after run rises starts at zero rather than at a full load vsg.
* the clamp shares the loads' well.
xclamp drain_b run vdd load_well sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshort sink_a run sink_b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regeneration aid
* a cross-coupled pair with a fixed tail, which is not degenerated by the timing capacitor
* and keeps the loop gain above one at ff_hot, where the loads are in weak inversion.
* 6 um at about 15 uA of tail at ff_hot runs every current there on the extracted core with the
* 5.3 um capacitor units. more tail costs full scale at ss_hot, and 4 um does not run at all.
xaid_a drain_a drain_b aid_tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xaid_b drain_b drain_a aid_tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xaid_tail aid_tail aid_bias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* aid bias
* resistors into a diode, which need no start-up, 1:3 into the tail. the second branch
* conducts only where the thresholds are low, about 3 uA of tail at ff_hot and 2 uA at ss_hot.
xaid_diode aid_bias aid_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaid_res vdd aid_bias vss sky130_fd_pr__res_high_po_0p35 l=260
xaid_pdiode aid_top aid_top vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaid_res_top aid_top aid_bias vss sky130_fd_pr__res_high_po_0p35 l=40

.ends
