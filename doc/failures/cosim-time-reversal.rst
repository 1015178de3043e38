Co-simulation stops on a time reversal
======================================

The cosim bench stopped at tt and ff_cold with the ngspice error "time reversal in Icarus Shim VPI". ngspice rolls a rejected time step back after the counter has already seen an event, and the Icarus shim accepts a step back of no more than one tick of the Verilog time precision, which was 1 ps. The counter and its wrapper now use a precision of 100 ps, which covers the roll-back of the 50 ps steps that the bench allows. The counter has no delays of its own, so its behaviour does not change (signoff sim, bench cosim, tt and ff_cold, schematic: 0.38 and 0.30 counts of error).
