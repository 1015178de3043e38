.subckt vfc_wellbias vdd vss load_well

* reference
* a diode of the loads' own device at about 0.1 uA/um, where its vsg falls steeply with
* temperature, about 0.82 v at ss_cold against 0.45 v at 125 c
xreference reference reference vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xsink reference vss vss sky130_fd_pr__res_high_po_0p35 l=30

* divider
* load_well sits a share of the reference's vsg below vdd. with the injection mirror on
* it, the output is at most 8.6 kohm at ss and -40 c with high resistors, and about
* 3 kohm at 125 c.
xtop vdd load_well vss sky130_fd_pr__res_high_po_0p35 l=18
xbottom load_well reference vss sky130_fd_pr__res_high_po_0p35 l=18

* injection
* four times the reference's width, from vdd into load_well. at its low vsd it carries
* only about 1.8 times the reference's current, which grows as the reference's vsg falls,
* so it takes the forward bias from about 0.37 v at ss_cold down to 0.05 v at 125 c. it
* needs vsd, so it can never pull the well above vdd.
xinject load_well reference vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9

* decoupling
* holds the well against the loads' drain swing, and settles in a few ns
xdecap1 load_well vdd sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xdecap2 load_well vdd sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xdecap3 load_well vdd sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xdecap4 load_well vdd sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3

.ends
