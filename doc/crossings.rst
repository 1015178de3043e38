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

The table and the figures below are from the last ``make crossings`` on the design with the regeneration aid (signoff sim, schematic). Bench swing adds the drain and source wiring of the drawn core as capacitors.

**Pair Vds at the top of the span, tt_cold_low and ss_lowrc_cold.** At ss, 1.62 V and -40 C the pair runs 0.80 V of overdrive at the top of the span, and the pfet_01v8_lvt mirror diode takes 0.82 V of Vsg at 0.93 uA/um, close to the 0.83 V that the gate-voltage table in "Budgets" of "semitone-vfc architecture" gives at 1 uA/um. That leaves the pair 0.79 V of Vds, 3 mV short of its overdrive where the budget asks for 0.1 V above it. With typical devices the margin is 61 mV. The Vdsat of the model is lower, so the pair stays saturated, by 163 mV with slow devices and 229 mV with typical ones. The bench has no kit passives, so the specification's ss_cold corner gives the same 3 mV, and no row of the specification holds this budget. The top overdrive is high because vin_min puts about 0.30 V of overdrive at the bottom of the span, where the plan aimed at about 0.2 V.

**The multivibrator latches near full scale, ss_lowrc_cold.** With slow devices at 1.62 V and -40 C and low capacitance, the core runs up to 32 uA and up to 70% of the span (247 MHz), and stops at 40 uA and from 80% of the span to full scale, with its drains held apart. Low capacitance raises the frequency at a given current, and at this corner the top of the span is where the lowest source point reaches the floor that the note "Fast-range linearity and gain ratio at ss_cold" describes, so the off driver can no longer turn on. With the specification's ss_cold corner (high capacitance) the same bench runs at every point and only flattens above 80% of the span. This crossing is not mended, because the headroom that would mend it is the one the note judges out of reach, and it is listed in signoff/pending.

**A run voided at ss_lowrc_hot.** The core does not oscillate at 4 uA there, and ngspice stops the run with an error in the measurement of the stopped point, so no figure of the run is judged. The converter's own sink current at vin_min is 5.7 uA at this corner (bench bias), above that point, and the fast range runs from 6 uA up (35.7 MHz). The crossing is listed as not judged rather than met.

**Drain common mode at low currents, ff_highrc_cold and ff_highrc_hot.** The drains sit at 1.25 to 1.27 V at 4 uA, above the window of 0.65 to 1.25 V, and inside it from 6 to 9 uA on. At low current the loads need little Vsg and the drains rise towards the supply. The converter's own sink current at vin_min is 16.5 uA at ff_cold and 7.6 uA at ff_hot (bench bias), so the converter itself stays inside the window, and only the lowest currents of the bench leave it.

Limits of the runs
------------------

Bench output sets the common mode and rate of its stimulus from the supply alone, 0.65 V and a 176 MHz core below 1.7 V. At the hot crossings at 1.62 V bench swing puts the drains between 0.98 V and 1.11 V (ss_lowrc_hot, up to 40 uA) and between 1.13 V and 1.27 V (ff_highrc_hot), so the output stage passes there at a common mode that the converter does not give it. Bench swing also runs the core at the pair's own currents over the span (core_mhz_span1 to core_mhz_span10). The table does not judge those points, and the figures above that name a share of the span come from them.
