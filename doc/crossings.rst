Corner crossings
================

The corners of the specification pair each process with one supply, one temperature and one corner of the resistors and capacitors. The crossings are the other combinations that the ranges of the specification allow. Before the corners count as closed, the shortest bench of each block runs once at seven crossing corners. Bench bias covers vfc_shifter and vfc_pair, bench swing covers vfc_multivibrator alone, and bench output covers vfc_output. The crossings have a configuration of their own outside signoff/, crossings/crossings.toml, which includes the project's cells and benches and none of the locked rows, so CI never runs it and it does not change the verdict of signoff/vfc.toml. ``make crossings`` runs the three benches there and writes the table below with scripts/crossings.tcl, and fails while any check is missed.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossing
     - Why this supply and temperature
   * - ss_cold_high
     - slow devices and cold at the highest supply
     - The output bench drives the squarer with its fastest stimulus at the highest supply, which slow devices meet worst.
   * - tt_cold_low
     - typical devices at the lowest supply and cold
     - Cold raises every threshold and the lowest supply leaves the least headroom, here without the help of a slow corner.
   * - ss_lowrc_cold, ss_lowrc_hot
     - slow devices with low resistance and capacitance
     - Slow devices run out of headroom at the lowest supply. Cold is the worst case for the thresholds and hot for the mobility and the loop gain, so both ends of temperature are run.
   * - ff_highrc_cold, ff_highrc_hot
     - fast devices with high resistance and capacitance
     - Each end of temperature takes the supply that the specification pairs with it for fast devices. The highest supply and cold give the fastest core, the highest drain levels and the largest shifter bias. The lowest supply and hot give the least loop gain at the bottom of the span.
   * - ff_hot_high
     - fast devices and hot at the highest supply
     - The junctions of the loads' forward-biased well leak most here. The wells bench runs at this corner in signoff/behaviour.toml.

The passive corners matter to two of the benches. Bench bias has no resistor or capacitor of the kit, so its figures at a passive crossing equal those of the device corner at the same supply and temperature. Bench swing carries the MIM timing capacitors, and bench output the poly resistor that biases the squarer.

Criteria
--------

The limits in the table are those of the plan's budgets ("semitone-vfc architecture", sections "Budgets" and "Operating window") and of the ports, and scripts/crossings.tcl holds each of them once.

Bench bias sweeps the input over the span with the sink nodes held at 0.3 V. The shifter's gain must stay near 1, which the body tie on its source gives. The pair's vgs - vth at vin_min must keep the overdrive of the budget. At the top of the span the pair's Vds must exceed its overdrive by the margin of the budget, and the shifter's PMOS source must keep its Vsd of the budget. Both must also lie beyond the Vdsat of the model. The shifter bias, which the input sinks, must stay within its budget at both ends of the span.

Bench swing sweeps Is through ideal mirrors on the fast range and takes two points on the slow range. Every point on both ranges must oscillate, the lowest point of either source must stay high enough for the sinks to stay saturated, and the drain common mode must stay in the window that the squarer is designed for.

Bench output drives the squarer with a drain-pair stimulus at a slow and a fast rate. In every case fout must swing to within a tenth of the supply of each rail, keep its duty cycle in the window of the specification, run at half the stimulus rate, and stay still while en is low.

A run that is missing, or whose log holds an error line, misses every check it holds, and a figure that is missing or is not a number misses its check.

Results
-------

The table comes from ``make crossings``, that is ``signoff sim crossings/crossings.toml bias swing output``, on the schematic, every block as transistors with junction areas and estimated wire loads and no layout extracted. A cell holds the worst value over the sweep of the bench.

.. include:: crossings_table.rst

Failures
--------

The table and the figures below are from the last ``make crossings``, on the design with the loads' forward-biased well and vin_min at 0.17 V (signoff sim, schematic). Bench swing adds the drain and source wiring of the drawn core as capacitors, and its multivibrator carries vfc_wellbias.

**Pair Vds at the top of the span, ss_lowrc_cold and tt_cold_low.** At 1.62 V and -40 C the pair runs more overdrive at the top of the span than at the specification's ss_cold corner, because vin_min rose to 0.17 V to balance the two ranges at ss_cold. It keeps -4 mV of Vds above its overdrive at ss_lowrc_cold and 92 mV at tt_cold_low, where the budget asks for 0.1 V. The Vdsat of the model is lower, so the pair stays saturated, by 163 and 254 mV. No row of the specification holds this budget, and both are recorded here as misses.

**Lowest source point, ss_lowrc_cold.** The sources reach 0.094 V at worst over the bench's currents of 4 to 40 uA, against the 0.10 V that the sinks need, and 0.065 V at the pair's own full-scale current at this crossing (0.031 V before the load well). The core on the bench runs at every current and every point of the span, and its frequency now rises evenly up to full scale (287.9 and 305.4 MHz at 90 and 100% of the span). The whole converter's fast-range linearity misses the specification's 2% at this crossing. Both misses are recorded here.

**Drain common mode, ff_highrc_cold, ff_highrc_hot and ff_hot_high.** The load well lowers the loads' threshold, so the drains sit higher than before. Over the bench's currents of 4 to 40 uA the highest drain level is 1.34 V at ff_highrc_cold and 1.29 V at ff_highrc_hot, above the window of 0.65 to 1.25 V. At the pair's own current at vin_min it is 1.27 and 1.21 V. At ff, 1.98 V and 125 C the drains follow the supply and sit at 1.48 to 1.62 V, 0.36 to 0.50 V under vdd. The whole converter runs at ff_hot_high on the wells bench, and the function and duty rows hold at ff_cold and ff_hot on the extracted core, but the squarer's input window is not held there and the miss is recorded here.

**Swing at ss_cold_high.** The swing bench's run fails at ss, 1.98 V and -40 C, because its slow-range window at 6 uA holds fewer than the 17 drain crossings that its measurement needs, so the table has no swing figure there. The miss is recorded here.

Limits of the runs
------------------

Bench output sets the common mode and rate of its stimulus from the supply alone, 0.65 V and a 176 MHz core below 1.7 V. At the hot crossings at 1.62 V bench swing puts the drains between 0.99 V and 1.15 V (ss_lowrc_hot) and between 1.13 V and 1.28 V (ff_highrc_hot), so the output stage passes there at a common mode that the converter does not give it. Bench swing also runs the core at the pair's own currents over the span (core_mhz_span1 to core_mhz_span10). The table does not judge those points, and the figures above that name a share of the span come from them.
