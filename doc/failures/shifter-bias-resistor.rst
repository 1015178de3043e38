Shifter bias resistor without a temperature coefficient
=======================================================

vfc_shifter sets its bias as (vdd - Vsg) / R, from a pfet_01v8 diode into a poly resistor, and mirrors it into the shifter diode through a pfet_01v8 source of L = 4 um. The resistor was res_xhigh_po_0p35 at l = 150 um. The kit models the body of res_xhigh_po as a resistor whose value is an expression of its terminal voltages, and ngspice drops the tc1 and tc2 of such a resistor and gives it no noise source. The bias therefore stayed flat in simulation where silicon would move it, and the resistor was silent in .noise.

Resistor sweep
--------------

Bench resistors holds 1 V across each resistor at -40, 27 and 125 C and runs .noise on each resistor alone at 10 kHz (``signoff sim signoff/vfc.toml resistors``). The noise ratio is the simulated density over the thermal noise of the small-signal resistance.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Corner
     - R at 27 C
     - R at -40 C over 27 C
     - R at 125 C over 27 C
     - Noise ratio
   * - res_high_po_0p35, l = 350 um
     - tt, ss_hot, ff_cold
     - 349, 385, 308 kohm
     - 0.972
     - 1.061
     - 1.00
   * - res_xhigh_po_0p35, l = 150 um
     - tt, ss_hot, ff_cold
     - 1106, 1272, 940 kohm
     - 1.000
     - 1.000
     - 0.013 to 0.014
   * - res_iso_pw, w = 2.65 um, l = 13 um
     - tt
     - 20.2 kohm
     - 0.765
     - 1.444
     - 0.0006 to 0.003
   * - res_iso_pw, w = 2.65 um, l = 13 um
     - ss_hot, ff_cold
     - 26.2, 14.6 kohm
     - 0.769, 0.783
     - 1.429, 1.385
     - 0.0005 to 0.004

The kit's coefficients for res_xhigh_po (tc1 of -1.47e-3 - 5e-7 rs, tc2 of 2.7e-6) give about 1.18 times at -40 C and 0.78 times at 125 C. The little noise left on res_xhigh_po comes from its contact heads. res_iso_pw keeps its temperature term, which is written into its expression, but it is silent in .noise as well. The high corner adds 10% to res_high_po and 15% to res_xhigh_po, and the low corner takes 12% and 15% off them.

With an ideal resistor that carries the kit's coefficients in place of res_xhigh_po (a debug copy of the shifter, bench bias), the bias at ss_hot rose from 0.435 to 0.542 uA, and the source's Vsd above Vdsat at the top of the span fell from 83 to 41 mV.

Fix
---

The resistor is res_high_po_0p35 at l = 350 um, whose coefficient and thermal noise ngspice applies. The reference diode is four fingers of the source's 14.4/4 size, so the source takes a quarter of the reference current and both run near 0.02 uA/um, where Vdsat is at most 92 mV. The length sets the pair current within 1% of the earlier bias at the top of the span at every corner. The bias is 0.30 to 0.67 uA over the five corners, a spread of 2.2 to 1, and the reference draws four times that.

Bench bias (``signoff sim signoff/vfc.toml bias --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``, schematic), with res_xhigh_po and then with res_high_po:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - shifter bias at vin_min (uA)
     - 0.533, 0.530
     - 0.295, 0.308
     - 0.435, 0.448
     - 0.706, 0.674
     - 0.582, 0.564
   * - source Vsd, top of the span (mV)
     - 420, 421
     - 230, 227
     - 268, 265
     - 575, 579
     - 296, 299
   * - source Vsd above Vdsat, top of the span (mV)
     - 247, 345
     - 111, 173
     - 83, 178
     - 405, 510
     - 92, 207
   * - is_a_0 (uA)
     - 9.94, 9.92
     - 7.41, 7.55
     - 7.62, 7.73
     - 13.66, 13.35
     - 9.78, 9.62
   * - is_a_10 (uA)
     - 49.78, 49.74
     - 51.36, 51.72
     - 33.56, 33.80
     - 73.19, 72.53
     - 40.98, 40.77
   * - pair overdrive at vin_min (mV)
     - 331, 331
     - 257, 260
     - 380, 383
     - 312, 307
     - 392, 388

The pair current at the top of the span stays 1.53 times higher at ss_cold than at ss_hot.

On the whole converter with the schematic core, ``signoff sim signoff/vfc.toml fullscale --corner ss_hot --schematic`` and ``tempco --corner tt --schematic`` stop with "Timestep too small" within the first nanosecond at 125 C, with either resistor, and the tempco run with res_high_po also stops at 27 C after 139 ns. The two p-well to deep n-well diodes of res_iso_pw in vfc_wellbias cause it. A copy of the netlist runs at every temperature once res_iso_pw is a plain resistor, and a copy of the ss_hot netlist still stops when the diodes are kept beside a plain resistor. The figures below come from copies of the netlists of those runs in which res_iso_pw is a plain resistor of its simulated value.

.. list-table::
   :header-rows: 1

   * - Figure
     - res_xhigh_po
     - res_high_po
   * - fout at full scale, ss_hot
     - 80.39 MHz
     - 80.85 MHz
   * - fout at mid-scale, tt, -40, 27 and 125 C
     - 118.9, 90.3, 67.1 MHz
     - 118.6, 90.2, 66.6 MHz
   * - temperature coefficient at mid-scale, tt
     - 3472 ppm/C
     - 3497 ppm/C

The noise bench (``signoff sim signoff/vfc.toml noise --corner tt --schematic``) prints the resistor's share of the sink current noise from 10 kHz to 100 GHz: 1.26 nA at the bottom and 2.55 nA at the top of the span, against 2523 and 3025 nA in all. With res_xhigh_po the bench finds no noise source for the resistor's body, and its heads give 0.04 and 0.08 nA.
