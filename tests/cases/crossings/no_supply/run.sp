* run at tt, 1.8 V, 27 C
.param vin_min=0.3
