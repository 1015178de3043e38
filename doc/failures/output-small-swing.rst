No output at 350 MHz with a 0.05 V swing
========================================

The first squarer (plain diode loads, 1:1 mirrors, L = 0.5 um) swung its output only from 0.55 to 0.81 V with a 0.05 V input at 350 MHz, because a difference of a few microamperes could not slew the output node. Cross-coupled loads at 0.75 of the diodes (a gain of about 4 without hysteresis), 1:2 output mirrors and lvt turnaround mirrors give a full swing (bench output at tt, schematic).
