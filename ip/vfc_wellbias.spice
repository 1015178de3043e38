.subckt vfc_wellbias vdd vss load_well

* reference
* a diode of the loads' own device, at about 0.05 uA/um so that its vsg falls steeply with
* temperature, 0.8 v at ss_cold against 0.5 v at 125 c
xreference reference reference vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xsink reference vss vss sky130_fd_pr__res_high_po_0p35 l=28

* divider
* load_well sits about 0.44 of the reference's vsg below vdd. the lower leg is an isolated
* p-well resistor, whose resistance rises 1.8 times from -40 to 125 c against 1.09 times for
* the upper leg, so the forward bias falls to about 0.17 v at 125 c while it holds 0.35 v at
* ss_cold. the two legs in parallel keep the output under 10 kohm.
xtop vdd load_well vss sky130_fd_pr__res_high_po_0p35 l=12
xbottom load_well reference vdd sky130_fd_pr__res_iso_pw w=2.65 l=13

* decoupling
* holds the well against the loads' drain swing, and settles in a few ns
xdecap1 load_well vdd sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xdecap2 load_well vdd sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xdecap3 load_well vdd sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xdecap4 load_well vdd sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3

.ends
