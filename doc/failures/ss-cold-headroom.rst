Fast-range linearity and gain ratio at ss_cold
==============================================

At ss_cold (ss, 1.62 V, -40 C) the fast range bends down towards full scale, so linearity_fast misses its 2% and the gain ratio falls below 8. The slow range stays straight at the same currents (about 1%). A debug run of the whole converter at full scale showed the cause: the sources of the multivibrator swing between 0.02 and 0.08 V at ss_cold, against 0.43 to 0.54 V at tt, so the sinks are deep in triode near the end of each ramp. The loads need about 0.93 V of Vsg at ss_cold and the drivers about 0.7 V of Vgs, which leaves nothing of the 1.62 V supply. The review of the plan foresaw this limit of the pfet_01v8 loads.

Widening the loads lowers their Vsg, but it also lowers the loop gain at the bottom of the span, where the core then stops at ff_cold, and it bends the tt curve up. Raising the current or narrowing the loads for a better swing law makes the headroom worse. The attempts below are recorded against the same pair (0.7/4 units, vin_min = 0.3 V). Two kinds of run made them: the linearity bench on variant copies of the cells (signoff sim, schematic), and a reduced deck with seven fast-range inputs (0 to 100%) and two slow-range inputs, which is not part of the project and whose fast linearity uses five inputs from 10 to 90%.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run
     - Result
   * - loads 16 um, drivers 32 um, C_slow 2.07 pF
     - signoff run, all benches
     - linearity_fast 4.30% at ss_cold; gain ratio 8.33 (tt), 6.30 (ss_cold), 9.73 (ss_hot), 7.04 (ff_cold); the core stops at vin_min at ff_cold
   * - loads 24 um, drivers 32 um
     - linearity bench, tt and ss_cold
     - fast 1.45% at tt, 3.66% at ss_cold
   * - loads 28 um, drivers 32 um
     - linearity bench, tt and ss_cold
     - fast 2.09% at tt; the core stops at low inputs at ss_cold
   * - loads 20 um, drivers 32 um, 0.8 times the current with C_fast 0.21 pF
     - linearity bench, tt and ss_cold
     - fast 2.40% at tt, 2.56% at ss_cold
   * - loads 24 um, drivers 40 um, C_fast 0.29 pF, C_slow 2.62 pF
     - reduced deck, four corners
     - fast 0.47% (tt), 1.96% (ss_cold); gain ratio 10.0 (tt), 8.6 (ss_cold), 10.7 (ss_hot); full scale 83 MHz at ss_hot; the core stops at 10% and 30% at ff_cold
   * - loads 20 um, drivers 40 um, C_fast 0.29 pF
     - reduced deck, four corners
     - fast 2.12% at ss_cold; full scale 77.6 MHz at ss_hot, below 80 MHz
   * - loads 16 um, drivers 40 um, C_slow 2.56 pF
     - signoff run, all benches
     - linearity_fast 3.56% at ss_cold; gain ratio 10.10 (tt), 7.89 (ss_cold), 11.71 (ss_hot), 8.92 (ff_cold); the core stops at vin_min at ff_cold
   * - loads 14 um and 12 um, drivers 40 um
     - reduced deck, four corners
     - fast 3.14% and 3.40% at ss_cold; full scale 80.4 and 75.2 MHz at ss_hot
   * - loads 12 um, pair units 0.8/4
     - reduced deck, four corners
     - fast 4.83% at ss_cold, gain ratio 6.31 there; full scale 82.7 MHz at ss_hot; runs at every input at ff_cold
   * - loads 13 um, pair units 0.75/4 (the design as it stands)
     - reduced deck, four corners
     - fast 3.94% at ss_cold, gain ratio 6.96 there and 11.36 at ss_hot; full scale 81.9 MHz at ss_hot; runs at every input at ff_cold

The design takes 13 um loads and 40 um drivers, the one of these that keeps the core running at every corner and meets fullscale_frequency, the slow range and every tt row, and leaves linearity_fast and gain_ratio pending at ss_cold. The spread of the gain ratio between ss_cold and ss_hot is wider than the 8 to 12 of the row, so no C_slow meets both, and C_slow is kept where ss_hot passes. A fix needs more supply for the multivibrator than the loads and drivers of the plan leave at 1.62 V, for example drivers whose gates are shifted down from the drains, which changes the architecture and needs its own review.
