.subckt vfc_pair vdd vss vg sink_a sink_b

* square-law pair
* two 0.75/4 units a side for an abba row, 50 uA at 0.83 v of overdrive at tt, so the
* narrow loads still reach 80 MHz at ss_hot
xa1 pdrain vg vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=4 ad=0.22 as=0.22 pd=2.08 ps=2.08
xb1 pdrain vg vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=4 ad=0.22 as=0.22 pd=2.08 ps=2.08
xb2 pdrain vg vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=4 ad=0.22 as=0.22 pd=2.08 ps=2.08
xa2 pdrain vg vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=4 ad=0.22 as=0.22 pd=2.08 ps=2.08
* dummies at the ends of the row, shorted to vss
xdummy1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=4 ad=0.22 as=0.22 pd=2.08 ps=2.08
xdummy2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=4 ad=0.22 as=0.22 pd=2.08 ps=2.08

* pmos mirror
* lvt at l=1 because the pfet_01v8 threshold rises with length, and w=60
* keeps the pair drain 0.19 v above its top overdrive at ss_cold
xpdiode pdrain pdrain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xpout ndrain pdrain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* nmos mirror
* w/l=60, because at the ss_cold top the sinks end each ramp in triode, and the
* wider sink keeps the core regenerating there. the drain capacitance it adds on the
* sources slows the full scale by about 1%.
xndiode ndrain ndrain vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xsink_a sink_a ndrain vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xsink_b sink_b ndrain vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
.ends
