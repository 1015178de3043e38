Drawn core stops at ss_cold
===========================

With the regeneration aid, the 5 um units of C_fast and the lvt range switches drawn, the core passes DRC and LVS but misses core_fullscale. At ss_cold it stops after three rising edges of fout, and at ss_hot it runs at 79.2 MHz, where the schematic alone runs at 107.5 and 82.3 MHz (signoff run of the drawn core, and signoff sim of bench fullscale on the schematic). The extraction puts 25.6 fF of wiring on drain_a and 26.4 fF on drain_b, 4.7 fF of it between the two drains, and 43.4 and 43.7 fF on sink_a and sink_b.

Runs of the extracted netlist at ss_cold with parts of the wiring taken out show that the drains stop the core. With no wiring on the drains it runs at 104 MHz, and with all of it but the capacitance between the drains at 95 MHz. Putting back 2 fF between the drains stops it after ten edges. The schematic alone stops as well once its drains carry 15 fF each to ground, and it stops with the 20 fF on each drain and 15 fF on each sink that the swing bench takes for the drawn wiring. The drivers and loads as they were drawn before the aid already gave 20.3 and 21.5 fF on the drains, 3.0 fF of it between them, so no drawing of the aid brings ss_cold back. At ss_hot the loss comes from the sinks instead. Without their wiring the extracted core reaches 85 MHz, and with 30% less of it the core would still give only 80.9 MHz.

The aid adds about 5 fF to each drain, from its own drain strips beside the other side's gates and from its gate and drain wiring. Putting its source bus between the two drain buses took 0.24 fF off the capacitance between the drains. The fix belongs to the schematic, whose loop gain at ss_cold needs margin for about 26 fF on each drain with 5 fF between them, and whose full scale at ss_hot needs margin for about 44 fF on each sink.

With the 16 um loads the drawing keeps the two cross-coupling wires apart. Driver a's drain strips are contacted at their top ends and driver b's at their bottom ends, so the wire from drain_a to driver b's gates crosses the axis 4.5 um above the wire from drain_b to driver a's gates. The aid sits between them, with its drain_a wiring going up and its drain_b wiring going down, and an m2 strip on vss fills the rest of the gap out to the drivers' gate wires. The strips of the drivers, loads, switches and nmos mirror are now contacted in m1 at one end or over a third of their length, where all of them had m1 from end to end.

The extraction now puts 18.2 fF on drain_a and 20.9 fF on drain_b, 3.0 fF of it between the two drains, and 35.2 and 36.4 fF on sink_a and sink_b, of which 6.6 fF lies between the sinks and 3.5 and 3.9 fF between each sink and its own drain (signoff run of the drawn core). The short contacts did most of this. They took about 4 fF off each sink's coupling to its own drain and about 1 fF off each drain's coupling to vdd. The shield itself took only 0.13 fF off the capacitance between the drains, because the two wires are already far apart once they no longer run side by side.

The 3.0 fF between the drains does not come down to 1 fF by wiring. The extraction counts about 0.8 fF between each driver's drain contacts and its own gates, which carry the other drain, and about 0.8 fF of the same kind inside the aid, so the devices as the kit's generator draws them hold about 2.4 fF of it. The rest comes from each drain wire crossing its own driver's gate wire and from the aid's drain buses crossing the other side's drain strips.

At ss_hot the core now runs at 84.8 MHz, but at ss_cold it still stops after two rising edges (signoff run of the drawn core). Runs of the extracted netlist at ss_cold with the drains' wiring scaled show it running at 119 MHz with 40% of that wiring and stopping with 50% of it, and it also stops with 1 fF between the drains and 60% of the rest. The schematic's loop gain at ss_cold therefore needs margin for about 18 to 21 fF on each drain with 3 fF between them.
