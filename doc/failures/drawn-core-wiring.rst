Drawn core stops at ss_cold and runs slow at ss_hot
===================================================

With the regeneration aid, the 5 um units of C_fast and the lvt range switches drawn, the core passes DRC and LVS but misses core_fullscale. At ss_cold it stops after three rising edges of fout, and at ss_hot it runs at 79.2 MHz, where the schematic alone runs at 107.5 and 82.3 MHz (signoff run of the drawn core, and signoff sim of bench fullscale on the schematic). The extraction puts 25.6 fF of wiring on drain_a and 26.4 fF on drain_b, 4.7 fF of it between the two drains, and 43.4 and 43.7 fF on sink_a and sink_b.

Runs of the extracted netlist at ss_cold with parts of the wiring taken out show that the drains stop the core. With no wiring on the drains it runs at 104 MHz, and with all of it but the capacitance between the drains at 95 MHz. Putting back 2 fF between the drains stops it after ten edges. The schematic alone stops as well once its drains carry 15 fF each to ground, and it stops with the 20 fF on each drain and 15 fF on each sink that the swing bench takes for the drawn wiring. The drivers and loads as they were drawn before the aid already gave 20.3 and 21.5 fF on the drains, 3.0 fF of it between them, so no drawing of the aid brings ss_cold back. At ss_hot the loss comes from the sinks instead. Without their wiring the extracted core reaches 85 MHz, and with 30% less of it the core would still give only 80.9 MHz.

The aid adds about 5 fF to each drain, from its own drain strips beside the other side's gates and from its gate and drain wiring. Putting its source bus between the two drain buses took 0.24 fF off the capacitance between the drains. The fix belongs to the schematic, whose loop gain at ss_cold needs margin for about 26 fF on each drain with 5 fF between them, and whose full scale at ss_hot needs margin for about 44 fF on each sink.
