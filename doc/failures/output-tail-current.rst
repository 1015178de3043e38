Weak squarer tail current
=========================

A pfet_01v8 bias diode at L = 0.25 um mirrored 6:1 gave only 2.8:1 into the squarer tail. The diode sat at 1.0 V of Vsd and the tail at 0.4 V, and the short device's DIBL and high threshold did the rest. Both devices were moved to pfet_01v8_lvt at L = 0.5 um, which gives about 30 uA (bench output, schematic).
