.subckt vfc_shifter vdd vss vin vg

* bias reference
* a poly resistor rather than a mobility-following one, so the bias stays at 0.3 to 0.9 uA
* over the corners and the diode's overdrive, and the pair's with it, rises with temperature.
* that lowers the pair current at the ss_cold top, where the multivibrator runs out of headroom,
* against the ss_hot top, where 80 MHz needs it.
xref bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xres bias vss vss sky130_fd_pr__res_xhigh_po_0p35 l=150
* wire load estimate
cbias bias vss 3f

* current source
xsource vg bias vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=4 ad=0.52 as=0.52 pd=4.18 ps=4.18

* shifter diode
* the body sits on vin, so the device needs its own p-well in deep n-well.
* l=4 as in the pair so that the thresholds track. w=0.6 gives it 0.1 to 0.3 v of overdrive
* over the corners, which grows as the mobility falls.
xdiode vg vg vin vin sky130_fd_pr__nfet_01v8 w=0.6 l=4 ad=0.17 as=0.17 pd=1.78 ps=1.78
* wire load estimate
cvg vg vss 3f
.ends
