Core stops at vin_min on the fast range at ff_cold
==================================================

At ff_cold (ff, 1.98 V, -40 C) the multivibrator oscillates for a few periods after en rises at the lowest inputs of the fast range and then settles to a balanced state, with both drains at 1.21 V and both sources at 0.67 V (debug run of the whole converter at 10% of the span, schematic). The slow range keeps running at the same currents. Regeneration needs the drivers' transconductance to exceed the loads' by a margin. At the bottom of the span both sit near weak inversion, where the two approach each other whatever their widths, and the timing capacitor couples the two sources less strongly on the fast range, where its 0.25 pF is only a few times the parasitics of each source node.

A lowest-input run at ff_cold of variant copies of the multivibrator (200 ns, signoff sim, schematic) showed that only narrower loads keep it running. In weak inversion the drivers' transconductance no longer grows with their width, so wider drivers (24 to 48 um), a smaller C_fast, a driver body at vss and removing the capacitor short all still stop. Loads of 12 um keep a 64 mV drain swing at the end of the run, but they also enlarge the swing, and the full scale at ss_hot fell to 75 MHz. The fix takes loads of 13 um and 7% more pair current (units of 0.75/4 in place of 0.7/4), which keeps the core running at every input at ff_cold and 82 MHz at ss_hot (reduced deck of seven fast-range inputs at the four corners, on variant copies, then signoff sim of the function and startup benches at ff_cold: 10 good points and 28 ns). The cost is more load Vsg at ss_cold, where the headroom note records the result.
