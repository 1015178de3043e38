Corner crossings
================

The corners of the specification pair each process with one supply, one temperature and one corner of the resistors and capacitors. The crossings are the other combinations that the ranges of the specification allow. Before the corners count as closed, the shortest bench of each block runs once at six crossing corners. Bench bias covers vfc_shifter and vfc_pair, bench swing covers vfc_multivibrator alone, and bench output covers vfc_output. The crossings have a configuration of their own outside signoff/, crossings/crossings.toml, which includes the project's cells and benches and none of the locked rows, so CI never runs it and it does not change the verdict of signoff/vfc.toml. ``make crossings`` runs the three benches there and writes the table below with scripts/crossings.tcl, and fails while any check is missed.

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

**Pair Vds at the top of the span, tt_cold_low and ss_lowrc_cold.** At ss, 1.62 V and -40 C the pair runs 0.80 V of overdrive at the top of the span, and the pfet_01v8_lvt mirror diode takes 0.82 V of Vsg at 0.93 uA/um, close to the 0.83 V that the gate-voltage table in "Budgets" of "semitone-vfc architecture" gives at 1 uA/um. That leaves the pair 0.79 V of Vds, 3 mV short of its overdrive where the budget asks for 0.1 V above it. With typical devices the margin is 61 mV. The Vdsat of the model is lower, so the pair stays saturated, by 163 mV with slow devices and 229 mV with typical ones. The bench has no kit passives, so the specification's ss_cold corner gives the same 3 mV, and no row of the specification holds this budget. The top overdrive is high because vin_min puts about 0.30 V of overdrive at the bottom of the span, where the plan aimed at about 0.2 V. The size comment of the mirror in the pair's netlist expects 0.19 V at ss_cold. A debug deck of bench bias that prints the pair's Vds and overdrive and the diode's Vsg at the top of the span gave these figures (signoff sim, schematic, ss_cold and tt_cold_low).

**Lowest source point, ss_lowrc_cold.** The sources of the multivibrator fall below 0.10 V from 18 uA on and reach 0.035 V at 40 uA. This is the headroom limit of ss_cold that the note "Fast-range linearity and gain ratio at ss_cold" records, where the loads' Vsg and the drivers' Vgs leave nothing of 1.62 V at -40 C. Low capacitance does not change these levels. At tt_cold_low the lowest point is 0.108 V at 40 uA, the top of the bench's sweep, and the table shows a pass. The converter's own sink current at full scale is 62.5 uA at that corner (bench bias), and a debug deck of bench swing at 56 and 63 uA gave 0.078 V and 0.068 V (signoff sim, schematic), so at the converter's full scale the sources fall below 0.10 V at tt_cold_low too.

**Slow range stops, ff_highrc_hot.** The run ends at the first slow-range point, 5 uA, with no settled oscillation, so every check of bench swing misses at this corner. Before it, the fast range ran at all eight currents, with its lowest source point at 0.63 V and its drain common mode from 1.14 V at 40 uA to 1.32 V at 3 uA, which is above the window up to 8 uA. A debug run of the slow range alone at 5, 12, 18 and 34 uA for 4 us (signoff sim, schematic) showed both drains settled balanced, less than 0.3 mV apart, at 5 and 12 uA, and swinging by 0.15 V and 0.28 V at 18 and 34 uA. The specification's ff_hot corner, with low passives, gives the same, so the fast devices at 1.62 V and 125 C stop it, not the high capacitance. This is the loop-gain limit at the bottom of the span that "Operating window" of "semitone-vfc architecture" describes. The converter's sink current at vin_min is 7.6 uA at this corner (bench bias). In the whole converter at ff_hot the stop reaches both ranges. Its function bench, run on a clean copy by ``signoff run signoff/vfc.toml --only faults`` (schematic), gives 7 good points of 10, with the fast range stopped at 0 and 25% of the span and the slow range at 0%. Why the block bench stops on the slow range at currents where its fast range runs, while the converter stops first on the fast range, has not been found.

**Drain common mode, ff_highrc_cold.** The drains sit at 1.29 V at 3 uA and 1.26 V at 5 uA, above the window, and inside it from 8 uA on. The specification's ff_cold corner gives 1.28 V and 1.26 V at the same currents (bench swing, signoff sim, schematic), so the fast devices at 1.98 V set the level and the capacitors do not. At low current the loads need little Vsg, and the drains rise towards the supply. The converter's own sink current at vin_min is 16.5 uA at this corner (bench bias), where the drains sit near 1.21 V, so the converter stays inside the window and only the lowest currents of the bench leave it.

Limits of the runs
------------------

Bench output sets the common mode and rate of its stimulus from the supply alone, 0.65 V and a 176 MHz core below 1.7 V. At the hot crossings at 1.62 V bench swing puts the drains between 1.00 V and 1.19 V (ss_lowrc_hot) and between 1.14 V and 1.32 V (ff_highrc_hot), so the output stage passes there at a common mode that the converter does not give it. Bench swing stops its sweep at 40 uA, below the converter's full-scale sink current at every cold crossing (56 to 79 uA, bench bias).
