semitone-vfc datasheet
======================

semitone-vfc converts an input voltage of 0.5 V span into a CMOS pulse rate of 50% duty, on a fast range and a slow range about ten times lower, for a gated counter to read. It runs from one supply of 1.62 to 1.98 V over -40 to 125 C on SKY130. Every figure in the table below comes from one ``signoff run signoff/vfc.toml``, in which vfc_core is extracted from its drawn layout and vfc_shifter and vfc_output are simulated from their schematics. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 125 C), ff_cold (ff, 1.98 V, -40 C) and ff_hot (ff, 1.62 V, 125 C), with high resistance and capacitance at ss and low at ff.

Operation
---------

The input is lifted by one nfet threshold and drives a square-law pair whose current is mirrored into the two sinks of a source-coupled multivibrator. The multivibrator's swing grows with that current, and its switching delay takes a share of each period that falls as the current rises. The two curvatures balance, so the frequency is close to linear in the input. A squarer and a divide-by-two give fout at half the core rate.

en high runs the converter. en low holds the multivibrator with its timing capacitor shorted and holds fout low, while the bias stays on, so the first period after en rises starts from a defined state. slow high selects the slow range. The input sinks the shifter bias, 0.3 to 0.9 uA over the corners, and is specified from a source of 1 kohm.

The shifter is biased from a poly resistor, so its overdrive, and the pair's with it, rises with temperature and the pair current at the top of the span changes less from -40 to 125 C than the mobility would make it. The same resistor makes the bias follow the supply. At tt the pair overdrive at vin_min moves by about 47 mV from 1.62 to 1.98 V, and the full scale by about 6%, a figure worked out in the design review of that change and not measured by any row.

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
     - ff_hot
     - Unit
   * - input span
     - 
     - 0.15 to 0.65
     - 0.15 to 0.65
     - 0.15 to 0.65
     - 0.15 to 0.65
     - 0.15 to 0.65
     - V
   * - fout at vin_min
     - fast range
     - 37.6
     - 28.7
     - 19.3
     - 76.2
     - 37.9
     - MHz
   * - fout at full scale
     - fast range
     - 153.9
     - 105.3
     - 81.6
     - 275.9
     - 134.4
     - MHz
   * - fout at vin_min
     - slow range
     - 2.71
     - 1.98
     - 1.69
     - 5.91
     - 3.73
     - MHz
   * - fout at full scale
     - slow range
     - 13.43
     - 12.92
     - 7.09
     - 26.94
     - 13.53
     - MHz
   * - gain ratio
     - fast over slow, 10 to 90%
     - 10.78
     - 7.22
     - 11.55
     - 9.42
     - 9.83
     - 
   * - linearity
     - fast range, 10 to 90%
     - 0.12
     - 5.75
     - 0.13
     - 0.44
     - 0.19
     - % of full scale
   * - linearity
     - slow range, 10 to 90%
     - 1.4
     - 1.62
     - 1.18
     - 0.48
     - 0.55
     - % of full scale
   * - pair overdrive at vin_min
     - lower of line and device
     - 158
     - 219
     - 148
     - 190
     - 193
     - mV
   * - duty cycle
     - full scale, fast range
     - 48.8
     - 48.0
     - 49.2
     - 48.4
     - 49.0
     - %
   * - start-up
     - en to a settled period, vin_min, fast range
     - 67.1
     - 82.9
     - 49.0
     - 39.8
     - 56.0
     - ns
   * - power
     - full scale, fast range
     - 0.619
     - 0.408
     - 0.367
     - 1.049
     - 0.5
     - mW
   * - supply current with en low
     - vin_min
     - 139
     - 86
     - 105
     - 188
     - 145
     - uA
   * - temperature coefficient
     - mid-scale, fast range, -40 to 125 C
     - 4038
     - 
     - 
     - 
     - 
     - ppm/C

Under mismatch (20 fixed-seed samples at tt) the gain ratio lies between 10.55 and 10.86. With vfc_counter in the loop and a gate of 2 us at half scale, the count lies within 0.08 to 0.71 counts of the frequency measured at the same corner times the gate (``signoff sim signoff/vfc.toml cosim``, with the same netlists).

The fast range bends down over the top quarter of the span at ss_cold, where the multivibrator's sinks end each ramp in triode, so the fast-range linearity and the gain ratio miss their limits of 2% and 8 there. The converter still runs and rises with the input at every point. The note "Fast-range linearity and gain ratio at ss_cold" gives the headroom budget and the attempts, and the note "Fast range stopping at the ss_cold top" how the top of the span was kept running.

Transfer curves
---------------

.. image:: transfer.png

fout against the input on each range at the five corners, from the function and linearity benches of the same run. The curves were drawn by ``make plots``.

Layout
------

.. image:: layout.png

vfc_core (the pair, its mirrors and the multivibrator) is drawn by layout/vfc_core.tcl and measures 57.4 by 132.6 um. From the bottom: the square-law pair as an ABBA row with dummies, the interdigitated PMOS mirror beside the aid's bias resistor, the interdigitated NMOS mirror with the two sinks, the aid's tail, the drivers in their own deep n-wells and the loads mirrored about the vertical axis with the aid between them, the range switches, then C_fast (four units) and C_slow (42 units) as arrays of equal 5.3 um MIM units, inside a substrate guard ring. signoff/core.toml finds it clean in DRC (the kit's KLayout deck and Magic's full rules) and LVS, and its extraction is what every row above simulates.
