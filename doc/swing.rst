Multivibrator swing
===================

vfc_multivibrator is a source-coupled multivibrator after the v.c.o. analysis of "Integrated
voltage-controlled oscillator circuit using single-channel m.o.s. technology" (equations 5 to 8).
Two nfet_01v8_lvt drivers are cross-coupled onto diode-connected pfet_01v8 loads, and the timing
capacitor sits between their sources, where the two sinks of vfc_pair draw Is each. The core
frequency is f = Is / (4 C dV) less the switching delay, where 2 dV is the peak-to-peak voltage
across C. The converter is linear in its input only while dV grows as the square root of Is, so
the swing bench (benches/swing.sp) measures dV and the delay against Is before anything else is
sized.

Ports
-----

========= ========= ==================================================================
Port      Direction Function
========= ========= ==================================================================
vdd       supply    loads, clamp
vss       supply    range switches, wire loads
sink_a    inout     source of driver a and top plate of the timing capacitors
sink_b    inout     source of driver b and bottom plate of the timing capacitors
slow      input     high switches C_slow in parallel with C_fast (tenfold slower range)
en        input     low holds driver a on and shorts the capacitors
drain_a   output    drain of driver a, squarer input
drain_b   output    drain of driver b, squarer input
========= ========= ==================================================================

Testbench
---------

The testbench drives the block alone on the fast range. An ideal reference current Is feeds an
nfet_01v8 diode of W/L = 30/1 that is mirrored 1:1 into two sinks of the same size as those of
vfc_pair. Each drain carries 20 fF for the squarer, and en rises through 1 kohm with a 1 ns edge.
Is is stepped through 3, 5, 8, 12, 18, 26, 34 and 40 uA, and each transient stops after eight
periods. Figures are taken over the five periods from the third to the eighth rising crossing of
v(drain_a) - v(drain_b).

============== ====================================================================================
Figure         Definition
============== ====================================================================================
core_mhz       core frequency
swing_mv       dV, half the peak-to-peak of v(sink_a) - v(sink_b)
drain_swing_mv peak-to-peak of v(drain_a)
drain_mid_v    mid level of v(drain_a), the common mode into the squarer
source_low_v   lowest voltage on either source, which must stay above the sinks' saturation voltage
cap_eff_ff     Is over the slope of the middle half of a falling source ramp
delay_ns       period less 4 C_eff dV / Is, which covers both switching events of a period
linearity      largest deviation from a line of f against sqrt(Is) over 5 to 34 uA, in % of f at 40 uA
gain_ratio     (f(34 uA) - f(5 uA)) on the fast range over the same on the slow range
============== ====================================================================================

Results
-------

The tables below are from signoff sim, bench swing, schematic, corners tt and ss_cold, with the
first sizes, listed in the next section. The sizes in ip/ moved on once the whole converter ran
at every corner, as the last section describes, and ``make swing`` runs this bench on them.

Corner tt (1.8 V, 27 C):

===== ======== ======== ======== ========= ========== ======== ========
Is uA core MHz dV mV    drain mV drain mid source low C_eff fF delay ns
===== ======== ======== ======== ========= ========== ======== ========
3     35.2     43.8     102      1.22      0.73       347      8.15
5     60.3     38.8     90       1.19      0.68       378      4.85
8     96.2     36.2     84       1.16      0.63       402      3.11
12    140.7    36.2     85       1.14      0.59       408      2.18
18    200.2    39.8     93       1.11      0.55       393      1.52
26    266.8    46.3     108      1.09      0.51       367      1.13
34    322.3    54.6     124      1.08      0.48       344      0.88
40    358.9    60.8     135      1.07      0.46       332      0.77
===== ======== ======== ======== ========= ========== ======== ========

Corner ss_cold (ss, 1.62 V, -40 C, high capacitance):

===== ======== ======== ======== ========= ========== ======== ========
Is uA core MHz dV mV    drain mV drain mid source low C_eff fF delay ns
===== ======== ======== ======== ========= ========== ======== ========
3     30.9     49.5     109      0.83      0.22       373      7.74
5     53.9     44.2     101      0.8       0.18       391      4.73
8     87.3     41.2     97       0.77      0.14       406      3.09
12    126.9    41.3     98       0.76      0.11       412      2.21
18    174.7    44.2     105      0.74      0.08       413      1.66
26    222.6    47.7     113      0.72      0.05       430      1.34
34    257.3    47.6     114      0.71      0.04       478      1.21
40    275.3    45.5     111      0.7       0.03       537      1.18
===== ======== ======== ======== ========= ========== ======== ========

================== ======= =======
Figure             tt      ss_cold
================== ======= =======
linearity (%)      1.57    1.66
slow, 5 uA (MHz)   4.33    3.74
slow, 34 uA (MHz)  29.53   25.88
gain_ratio         10.40   9.18
================== ======= =======

The swing is not the square-root law of the article. The pfet_01v8 loads at L = 0.15 um are in
moderate inversion even at 4 uA/um, so dV falls slightly from 3 to 12 uA and only then rises,
about 1.7 times from 12 to 40 uA at tt. Over the lower half of the span the frequency therefore
grows faster than sqrt(Is), and over the upper half the growth of dV bends it back. The delay
times Is stays between 24 and 31 fC at tt, so the delay acts as a fixed charge per period more
than as a fixed time. C_eff exceeds the 0.25 pF of C_fast by the source parasitics and rises where
the ramp is no longer straight.

At ss_cold the lowest source voltage falls below 0.10 V from 18 uA on, and to 0.04 V at 34 uA.
The sinks then leave saturation at the end of each ramp, dV stops growing above 26 uA and C_eff
rises, which bends the top of the ss_cold curve down.

Sizes
-----

================= ============================== =======================================================
Device            Size                           Reason
================= ============================== =======================================================
loads             pfet_01v8, W/L = 20/0.15, nf 8 4 uA/um at 2 Is = 80 uA. 24 um gave 2.4% at tt, 16 um gave 2.2% at ss_cold
drivers           nfet_01v8_lvt, 32/0.15, nf 8   2.5 uA/um, gm about 1.5 times the load's at balance
C_fast            cap_mim_m3_1, 11 x 11 um       0.25 pF, 359 MHz at 40 uA and tt
C_slow            cap_mim_m3_1, 32 x 32 um       2.07 pF, from the simulated gain ratio of 10.5 at tt
range switches    nfet_01v8, 10/0.15, nf 2       about 70 ohm (hand estimate), under 10% of dV at 40 uA
clamp             pfet_01v8, 2/0.15              holds drain_b at vdd while en is low
capacitor short   pfet_01v8, 4/0.15              holds the capacitor near 0 V while en is low
================= ============================== =======================================================

The trial sizes below are from signoff sim runs of the same bench at tt and ss_cold, with only the
named sizes changed and with sinks of 20/1, the pair's size at the time, so their figures sit a
few tenths of a percent from those above. The loads set the trade between the two corners. Narrower loads reach stronger inversion and a
better swing law at tt, but their higher Vsg at 2 Is pulls the lowest source point down at
ss_cold. Loads of 16, 20 and 24 um (drivers 32, 32 and 32 um, C_fast 11 x 11 um) gave 0.71, 1.62
and 2.40% at tt and 2.24, 1.88 and 1.57% at ss_cold, so 20 um is the smallest worst case. Drivers
wider than about 32 um add enough gate charge on the drains that the regeneration takes most of a
half period at 40 uA, and the waveform becomes nearly sinusoidal (64 um gave 3.0% at tt). A
larger C_fast also makes the ramps straighter (13 x 13 um gave 0.66% at tt with 16 um loads), but
it gave 234 MHz at tt, which scales by the ss_hot to tt ratio of the chosen sizes (0.68) to about
160 MHz, below the ss_hot target.

With 3 pF the ratio was 15.4 at tt, because the slow range keeps its full swing while the fast
range loses part of it to the regeneration. With 20/1 sinks, 1.95 pF (31 x 31 um) gave 9.88 and
2.07 pF (32 x 32 um) gave 10.53, and with the pair's 30/1 sinks 2.07 pF gives 10.40.

Full scale at every corner
--------------------------

Core frequency at Is = 40 uA on the fast range, from signoff sim, bench swing, schematic. The
ss_hot and ff_cold rows were run with 20/1 sinks, before the bench took the pair's 30/1.

======= ======== ======== =========== ========== ===========
Corner  core MHz dV mV    linearity % gain_ratio target
======= ======== ======== =========== ========== ===========
tt      358.9    60.8     1.57        10.40      about 350
ss_cold 275.3    45.5     1.66        9.18       at least 176
ss_hot  245.2    86.6     1.73        9.77       at least 176
ff_cold 549.1    33.6     2.51        9.52       at most 600
======= ======== ======== =========== ========== ===========

Open points
-----------

The lowest source voltage at ss_cold misses the 0.10 V of the headroom budget above 12 uA. At
1.62 V and -40 C the loads need 0.96 to 0.99 V at 2 Is and a driver needs 0.60 to 0.63 V at the
current where it switches, which leaves 0.03 to 0.06 V, so no load or driver width tried here
reaches 0.10 V. Sinks of 80/1 in place of 20/1 did not help (2.7% against 2.2% at ss_cold, with 16 um loads),
because their drain capacitance adds to the ramp.

At ff_cold the swing falls to 15 mV at 8 uA and the oscillation is close to sinusoidal, which
gives the worst figure, 2.51%. The slow-range frequency at 5 uA is higher at ss_hot and ff_cold
(7.07 and 6.99 MHz) than at tt (4.33 MHz), which has not yet been explained, and the slow range is
not checked for linearity by this bench.

Sizes after the converter runs
------------------------------

The whole converter, run at every corner by signoff, showed two limits that this bench does not
reach. Over the 12:1 current range of the first pair, the nearly constant swing at the bottom bent
the converter's curve so far that the fast range's line reached zero only 55 mV below vin_min
(overdrive_bottom) and the slow range deviated by 3.7%. The pair now runs about 0.34 V of
overdrive at vin_min, so Is moves about 5:1 over the span, between about 10 and 50 uA at tt.
With the higher bottom current and loads of 16 um or more, the core stopped after a few periods at
vin_min on the fast range at ff_cold, because the loads near weak inversion no longer leave a loop
gain above one. The loads are now 13 um and the drivers 40 um, and C_slow is 35.6 x 35.6 um
(2.56 pF), sized from the gain ratios at ss_cold and ss_hot. The notes in doc/failures/ give the
runs.

================= ============================== =======================================================
Device            Size                           Reason
================= ============================== =======================================================
loads             pfet_01v8, W/L = 13/0.15, nf 8 loop gain at vin_min at ff_cold; 16 um stops there
drivers           nfet_01v8_lvt, 40/0.15, nf 8   lower Vgs at ss_cold, ratio of ss_cold and ss_hot closer
C_fast            cap_mim_m3_1, 11 x 11 um       smaller couples the sources too weakly at ff_cold
C_slow            cap_mim_m3_1, 35.6 x 35.6 um   gain ratio between ss_cold and ss_hot
================= ============================== =======================================================

Sizes of the drawn core
-----------------------

The core was later re-sized for the regeneration aid, for the ss_cold top and for the wiring of
its layout (doc/design_review.rst and the notes in doc/failures/). The bench now mirrors the
reference into sinks of 60/1, loads each drain with the real vfc_output, adds the wiring of the
drawn core as capacitors (17 fF from each drain, 3 fF between the drains, 29 fF from each source,
7 fF between the sources), and takes its figures from the twelfth to the seventeenth crossing.

================= ================================ =====================================================
Device            Size                             Reason
================= ================================ =====================================================
loads             pfet_01v8, W/L = 16/0.15, nf 8   full scale at ss_hot; 20 um stops ff_hot at mid-scale
drivers           nfet_01v8_lvt, 40/0.15, nf 8     lower Vgs at ss_cold
aid               nfet_01v8_lvt, 6/0.15, 6/1 tail  regeneration at the ff_hot bottom, about 16 uA of tail at tt
C_fast            4 cap_mim_m3_1 units, 5.3 um     outweighs the drain capacitance at the ss_cold top
C_slow            42 units of the same size        gain ratio between ss_hot and ff_cold
sinks             nfet_01v8, 60/1, nf 6            a larger swing at the ss_cold top
================= ================================ =====================================================

Corner tt, from ``signoff sim signoff/vfc.toml swing --corner tt`` on these sizes (schematic):

===== ======== ======== ======== ========= ========== ======== ========
Is uA core MHz dV mV    drain mV drain mid source low C_eff fF delay ns
===== ======== ======== ======== ========= ========== ======== ========
4     22.2     122.7    204      1.17      0.62       271      11.69
6     37.6     101.0    177      1.15      0.60       285      7.40
9     61.7     85.0     156      1.13      0.58       304      4.75
13    93.0     77.0     145      1.11      0.55       317      3.24
18    128.7    76.0     146      1.09      0.53       323      2.32
25    173.2    79.8     153      1.08      0.49       320      1.69
32    212.8    85.3     162      1.06      0.47       315      1.34
40    253.4    92.3     175      1.05      0.45       310      1.08
===== ======== ======== ======== ========= ========== ======== ========

Over the pair's currents the bench's span error (the converter's linearity with an ideal mirror)
is 0.20% at tt. The aid's fixed tail sets the drain swing at low currents, so dV falls to 76 mV at
18 uA and then grows as about Is to the power 0.25. The delay times Is stays between 42 and 47 fC.
