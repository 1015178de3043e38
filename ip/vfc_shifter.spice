.subckt vfc_shifter vdd vss vin vg

* bias reference
* a poly resistor rather than a mobility-following one, so the diode's overdrive, and the
* pair's with it, rises with temperature. that lowers the pair current at the ss_cold top,
* where the multivibrator runs out of headroom, against the ss_hot top, where 80 MHz needs it.
* four fingers of the source's size, so the source takes a quarter of the reference current
* and both run near 0.02 uA/um, where vdsat is under 0.1 v
xref bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=57.6 l=4 nf=4 ad=8.35 as=12.53 pd=58.76 ps=88.14
* res_high_po, because ngspice drops both the temperature coefficient and the noise of
* the 2 kohm/sq poly resistor. l=350 keeps the pair current at the top of the span within
* 1% of the earlier bias at every corner.
xres bias vss vss sky130_fd_pr__res_high_po_0p35 l=350
* wire load estimate
cbias bias vss 3f

* current source
* w=14.4 keeps vsd at least 0.17 v above vdsat at the top of the span
xsource vg bias vdd vdd sky130_fd_pr__pfet_01v8 w=14.4 l=4 ad=4.18 as=4.18 pd=29.38 ps=29.38

* shifter diode
* the body sits on vin, so the device needs its own p-well in deep n-well.
* l=4 as in the pair so that the thresholds track. w=0.6 gives it 0.1 to 0.3 v of overdrive
* over the corners, which grows as the mobility falls.
xdiode vg vg vin vin sky130_fd_pr__nfet_01v8 w=0.6 l=4 ad=0.17 as=0.17 pd=1.78 ps=1.78
* wire load estimate
cvg vg vss 3f
.ends
