Pair overdrive too high with a small shifter diode
==================================================

With a shifter diode of W/L = 1 and vin_min = 0.2 V, the pair's fitted overdrive at the bottom of the span was 360 mV and the full-scale sink current 60 uA at tt, over the 45 uA budget. The diode's Vgs sat 0.16 V above the pair's extrapolated threshold. The diode was widened to 8/4, near moderate inversion, which also gave the smallest corner spread of the overdrive (64 mV against 88 mV at 2/4 and 73 mV at 32/4), and vin_min was moved (bench bias at the four corners, schematic).
