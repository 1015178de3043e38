.subckt vfc_shifter vdd vss vin vg

* bias reference
* pfet l=4 for a saturated source at 1 uA with vsd down to 0.15 v
xref bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* five 1/20 triode nfets in series set 1 uA at tt, 1.9 uA at ff_cold.
* keep w=1: at w=0.42 and l=20 the ss models give a singular matrix.
xload1 bias vdd mid1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload2 mid1 vdd mid2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload3 mid2 vdd mid3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload4 mid3 vdd mid4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload5 mid4 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire load estimate
cbias bias vss 3f

* current source
* 0.9 of the reference so that ff_cold stays under 2 uA
xsource vg bias vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=4 ad=0.52 as=0.52 pd=4.18 ps=4.18

* shifter diode
* the body sits on vin, so the device needs its own p-well in deep n-well.
* l=4 as in the pair so that the thresholds track, w=8 puts it near moderate
* inversion, where the corner spread of the pair overdrive is smallest.
xdiode vg vg vin vin sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* wire load estimate
cvg vg vss 3f
.ends
