Line overdrive of 55 mV with vin_min at 0.12 V
==============================================

With the pair and shifter first sized for about 0.2 V of pair overdrive at vin_min (vin_min = 0.12 V, pair units of 0.9/4), the fast range's best-fit line reached zero only 55 mV below vin_min at tt, against the 100 mV of overdrive_bottom, while the pair's own vgs - vth was 157 mV (signoff sim, bench linearity, tt, schematic). Over the 12:1 current range the multivibrator's swing is nearly constant at the bottom, where the loads are in moderate inversion, so frequency grows as the square of the overdrive there and the line's zero moves up towards vin_min. The same bend gave 3.7% on the slow range. vin_min was raised to 0.3 V and the pair units narrowed to 0.7/4, so the overdrive is about 0.34 V at the bottom and the current moves about 5:1 over the span. At tt this gave 270 mV of line overdrive, 0.51% on the fast range and 1.1% on the slow range (signoff run, bench linearity, tt, schematic).
