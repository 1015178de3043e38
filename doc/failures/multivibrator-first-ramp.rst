Long first half period after enable
===================================

The first enable clamp only held drain_b at vdd. While en was low the timing capacitor charged to a whole load Vsg, so the first half period after en rose took about 100 ns at 3 uA at ss_cold, most of the 200 ns start-up limit. A pfet now also shorts the capacitor while en is low, so the first ramp starts from zero (bench swing, schematic).
