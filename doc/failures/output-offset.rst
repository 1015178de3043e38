Squarer offset of 19 mV
=======================

With short nfet loads (W = 1 um, L = 0.25 um) the squarer's offset over mismatch seeds had a sigma of 19 mV, comparable to the smallest drain swing. Loads at L = 1 um and a larger input pair bring it to 5 mV. The cost is bandwidth: a 0.05 V swing at a 600 MHz core no longer switches at ff_cold, a case that the converter does not reach because the small swing belongs to the bottom of the span (bench output, schematic).
