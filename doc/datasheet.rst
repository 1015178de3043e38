semitone-vfc datasheet
======================

semitone-vfc converts an input voltage of 0.5 V span into a CMOS pulse rate of 50% duty, on a fast range and a slow range about ten times lower, for a gated counter to read. It runs from one supply of 1.62 to 1.98 V over -40 to 125 C on SKY130. Every figure here comes from one ``signoff run signoff/vfc.toml`` on the schematic, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 125 C) and ff_cold (ff, 1.98 V, -40 C). No layout has been extracted yet.

Operation
---------

The input is lifted by one nfet threshold and drives a square-law pair whose current is mirrored into the two sinks of a source-coupled multivibrator. The multivibrator's swing grows as the square root of that current, so its frequency is linear in the input. A squarer and a divide-by-two give fout at half the core rate.

en high runs the converter. en low holds the multivibrator with its timing capacitor shorted and holds fout low, while the bias stays on, so the first period after en rises starts from a defined state. slow high selects the slow range. The input sinks the shifter bias, at most 2 uA, and is specified from a source of 1 kohm.

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Unit
   * - input span
     -
     - 0.3 to 0.8
     - 0.3 to 0.8
     - 0.3 to 0.8
     - 0.3 to 0.8
     - V
   * - fout at vin_min
     - fast range
     - 57.6
     - 48.4
     - 23.0
     - 132.0
     - MHz
   * - fout at full scale
     - fast range
     - 159.7
     - 119.7
     - 81.8
     - 289.9
     - MHz
   * - fout at vin_min
     - slow range
     - 3.47
     - 3.06
     - 3.05
     - 8.71
     - MHz
   * - fout at full scale
     - slow range
     - 13.90
     - 13.42
     - 8.19
     - 27.46
     - MHz
   * - gain ratio
     - fast over slow, 10 to 90%
     - 9.65
     - 6.98
     - 11.36
     - 8.40
     -
   * - linearity
     - fast range, 10 to 90%
     - 0.45
     - 4.74
     - 0.66
     - 0.40
     - % of full scale
   * - linearity
     - slow range, 10 to 90%
     - 0.74
     - 0.36
     - 0.78
     - 0.55
     - % of full scale
   * - pair overdrive at vin_min
     - lower of line and device
     - 291
     - 300
     - 205
     - 350
     - mV
   * - duty cycle
     - full scale, fast range
     - 48.7
     - 47.7
     - 49.2
     - 48.3
     - %
   * - start-up
     - en to a settled period, vin_min, fast range
     - 54.0
     - 53.7
     - 104.7
     - 27.8
     - ns
   * - power
     - full scale, fast range
     - 0.593
     - 0.431
     - 0.320
     - 1.061
     - mW
   * - supply current with en low
     - vin_min
     - 120
     - 83
     - 76
     - 174
     - uA
   * - temperature coefficient
     - mid-scale, fast range, -40 to 125 C
     - 4142
     -
     -
     -
     - ppm/C

Under mismatch (20 fixed-seed samples at tt) the gain ratio lies between 9.60 and 9.78. With vfc_counter in the loop and a gate of 2 us at half scale, the count lies within 0.11 to 0.59 counts of the frequency measured at the same corner times the gate.

The fast range bends down towards full scale at ss_cold, where the multivibrator's sinks run out of headroom, so the fast-range linearity and the gain ratio miss their limits of 2% and 8 there. doc/failures/ss-cold-headroom.rst gives the cause and the attempts.

Transfer curves
---------------

.. image:: transfer.png

fout against the input on each range at the four corners, from the function and linearity benches of the same run. The curves were drawn by ``make plots``.
