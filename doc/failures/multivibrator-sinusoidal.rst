Multivibrator oscillates almost sinusoidally
============================================

The first cut of vfc_multivibrator (24 um loads and drivers, 0.25 pF) swung only 38 mV across the timing capacitor, and the swing bench's implied linearity was 2.36% at tt. The drivers' gm was only about 1.5 times the loads' at balance and the drains carried about 90 fF, so regeneration took most of each half period. Narrower loads (20 um) and 32 um drivers restore a triangular ramp. Wider drivers make it worse, because their gate charge adds to the drains (bench swing at tt and ss_cold, schematic).
