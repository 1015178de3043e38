Squarer tail squeezed at ff_cold
================================

An input pair at L = 0.5 um raised the lvt threshold and left 0.18 V across the tail at a 1.25 V common mode, which dropped its current from 39 to 29 uA at ff_cold. A pair of W = 14 um at L = 0.35 um has the same area and offset with 0.33 V of tail headroom (bench output, schematic).
