Slow range too fast at ff_hot
=============================

At ff_hot (ff, 1.62 V, 125 C) the slow range ran at 52.5 MHz with 32 uA of sink current, against 250 MHz on the fast range, a ratio of 4.8 where 10 was meant, and it stopped at 6 uA (bench swing, schematic). At that corner the sources of the multivibrator sit near 0.9 V, so the nfet_01v8 range switches, 10/0.15 with their gates at 1.62 V and their bodies at vss, had under 0.2 V of overdrive after body effect. C_slow was then coupled to the sources through a resistance comparable to its own reactance.

The switches are now nfet_01v8_lvt, 20/0.15 in four fingers. The slow range at ff_hot then runs at every current and the ratio of the bench is 10.5 there (bench swing, schematic).
