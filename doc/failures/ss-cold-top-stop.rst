Fast range stopping at the ss_cold top
=====================================

With vfc_core drawn and extracted, the whole converter stopped at 90 and 100% of the span on the fast range at ss_cold (ss, 1.62 V, -40 C), so function_corners counted 9 of 10 points there. The swing bench, on the schematic with the drawn wiring, had kept running at the same current. A debug deck of the extracted netlist at full scale showed no latch but a balanced stop: both drains at 0.673 V, both sources at 0.037 V, the sinks deep in triode.

At balance, each half of the core has the load conductance g_L and the drain capacitance C_d on its drain, the driver's gm_d, the sink's output conductance g_s on its source, and 2 C_fast from the source to the differential ground. The balanced state is unstable, and the core oscillates, only while

   2 C_fast (gm_d + gm_aid - g_L) > C_d (gm_d + g_s)

A saturated sink adds almost nothing to the right-hand side. A sink in triode near 0.04 V adds about 1 mS against a gm_d near 0.7 mS, and the aid's tail has no headroom at that corner, so gm_aid is lost as well.

Attempts
--------

Each attempt changed the extracted netlist of the drawn core in a debug deck of the whole converter (fast range, the function bench's circuit), so the drawing itself was not redrawn for them.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ss_cold, 75% and 100% of the span
     - Other corners
   * - the design as drawn (aid bias resistor 180 um, 5 um capacitor units, 30/1 sinks)
     - 114.1 MHz, stops
     - ss_hot 81.9 MHz at full scale
   * - aid bias resistor from 100 to 400 um (about 20 to 6 uA of tail)
     - stops at every value, sources at 0.037 V
     -
   * - loads, drivers or both 1.5 times wider
     - stops, sources at 0.043 to 0.050 V
     -
   * - aid 2 times and its tail 3 times wider
     - 82.3 MHz and 72.5 MHz, falling
     - under 80 MHz at the ss_cold top
   * - 15 and 30 fF from each source to vss
     - stops
     -
   * - PMOS mirror 0.67 to 0.33 times as wide, so that the pair compresses at the top
     - stops
     -
   * - squarer input pair half as wide (less drain capacitance)
     - 114.7 MHz, stops
     - ss_hot 81.1 MHz
   * - sinks and their diode 2 and 3 times wider
     - 108.3 and 105.7 MHz (2 times, falling); 101.9 and 102.1 MHz (3 times)
     - about 5 and 11% less frequency at 75%
   * - capacitor units 15% larger
     - 105.4 and 106.6 MHz, rising
     - ss_hot 72.8 MHz, under 80 MHz

Every attempt that made the top run at ss_cold cost the full scale at ss_hot, because the pair current at the top of the span was 1.87 times higher at ss_cold than at ss_hot (bench bias). That ratio comes from the mobility of the pair, which the shifter's overdrive did not offset, because the shifter's bias followed the mobility as well.

Fix
---

The shifter is biased from a res_xhigh_po_0p35 resistor instead of five triode nfets, and its diode is narrowed from 8/4 to 0.6/4, so its overdrive, and the pair's with it, rises with temperature. vin_min moves from 0.3 to 0.15 V to keep about 0.33 V of pair overdrive at vin_min at tt. The top current ratio falls from 1.87 to 1.54 (55.8 to 51.2 uA at ss_cold, 29.9 to 33.2 uA at ss_hot), which pays for capacitor units of 5.3 um. The larger C_fast needs less aid at the ff_hot bottom, so the aid's bias resistor went from 180 to 260 um, and the sinks were widened to 60/1 for a larger swing at the ss_cold top. The change was reviewed before it was built (the design review, section "Review of the shifter's temperature coefficient").

.. list-table::
   :header-rows: 1

   * - Debug deck of the extracted netlist
     - ss_cold 75%
     - ss_cold 100%
     - ss_hot 100%
     - ff_hot 25%, drain swing
   * - shifter change, 5.3 um units, 260 um aid resistor, 30/1 sinks
     - 105.8 MHz
     - 110.6 MHz
     - 83.9 MHz
     - 0.061 V
   * - the same with 60/1 sinks (the design)
     - 100.2 MHz
     - 105.9 MHz
     - 82.8 MHz
     - 0.073 V

The fast range at ss_cold still bends at the top, so linearity_fast and gain_ratio stay pending there (note "Fast-range linearity and gain ratio at ss_cold").
