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

The first cut took 13 um loads and 40 um drivers, the one of these that kept the core running at four corners and met fullscale_frequency, the slow range and every tt row, and left linearity_fast and gain_ratio pending at ss_cold. The spread of the gain ratio between ss_cold and ss_hot is wider than the 8 to 12 of the row, so no C_slow meets both.

An earlier version of this note proposed driver gates shifted down from the drains. That is wrong: the driver's source follows its gate, so a downward shift lowers the sources, and the sinks with them, by the shift. An upward shift would have to be at least 0.14 V at ss_cold and at most about 0.15 V at ff_cold to keep the on driver saturated, and no follower of the kit gives so small a shift. A shifter overdrive that rises with temperature, and a higher vin_min, were also looked at and not taken (the design review, section "Review of the first cut").

Headroom budget
---------------

At ss_cold (1.62 V, -40 C) the lowest source point at full scale is the supply less the Vsg of the on load, which carries 2 Is plus the aid's tail, less the Vgs at which the off driver turns on. The kit's devices give these figures:

.. list-table::
   :header-rows: 1

   * - Item
     - Volts
   * - supply
     - 1.62
   * - pfet_01v8 load, L = 0.15 um, diode at 1 uA/um (a load of about 120 um)
     - 0.93
   * - pfet_01v8 load at 3 uA/um
     - 0.99
   * - the 16 um load at 2 Is + tail, 7.7 uA/um, measured from the drain level
     - 0.98
   * - nfet_01v8_lvt driver turning on, 0.1 uA/um
     - 0.57
   * - what the sinks need to stay saturated
     - 0.10

With any load width the budget leaves at most 1.62 - 0.93 - 0.57 = 0.12 V, and only with loads so wide that the core no longer regenerates at ff_hot. With the 16 um loads that keep it running there, it leaves about 0.07 V before the driver's current and 0.03 V measured (swing bench at the full-scale current of ss_cold, source_low_v_span10, schematic with the drawn wiring). The sinks are therefore in triode at the end of every ramp near full scale, the fast range flattens above 75% of the span, and linearity_fast and gain_ratio stay unmet at ss_cold. This note once judged the rows out of reach with the devices that the specification names. That judgement was wrong (section "Fix" below).

Attempts with the regeneration aid
----------------------------------

The runs below are from the swing bench (schematic, fast range at the pair's currents over the span), whose span_error_pct is the converter's linearity with an ideal mirror. The first three were made with the bench's early version, which took its figures from the third to the eighth crossing and put 15 fF on each drain, and would not have shown a stop at ff_hot.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ss_cold, lowest source point at full scale
     - ss_cold, span error
     - Other corners
   * - loads 26 um, pair units 0.75/4, C_fast 0.25 pF, 2 um aid with a 9 uA tail
     - 0.038 V
     - 4.89%
     - full-scale core 813 MHz at ff_cold and 191 MHz at ss_hot, a spread of 4.3
   * - loads 18 um, pair units 0.6/4 (Is 22% lower)
     - 0.036 V
     - 2.70%
     - full-scale core 138 MHz at ss_hot, under the 160 MHz that 80 MHz needs
   * - loads 15 um, pair units 0.6/4, C_fast 0.15 pF, 4 um aid
     - 0.035 V
     - 5.59%
     - stops at mid-scale at ff_hot (found once the bench was corrected)
   * - loads 13 um, pair units 0.75/4, 5 um capacitor units, 6 um aid, extracted drain wiring
     - 0.021 V
     - 9.08%
     - 151 MHz at ss_hot, under 160 MHz
   * - loads 16 um, pair units 0.7/4, 4.6 um units, second aid bias branch
     - latches at full scale
     -
     - 161 MHz at ss_hot
   * - loads 16 um, pair units 0.75/4, 5 um units, second aid bias branch
     - 0.030 V on the bench; on the extracted core the fast range stops at 90 and 100% of the span (note "Fast range stopping at the ss_cold top")
     - 8.00%
     - runs at every current at every corner on the bench, 160 MHz at ss_hot
   * - shifter overdrive rising with temperature, 5.3 um units, 60/1 sinks, 260 um aid resistor (the design)
     - 0.022 V
     - 4.70%
     - runs at every current at ss_cold and ff_hot on the bench; on the extracted core the converter runs at every input at ss_cold, with 5.75% fast-range linearity and a gain ratio of 7.22 there, and 81.6 MHz at ss_hot (signoff run of signoff/vfc.toml)

A lower Is helps the ss_cold top only in proportion to ss_hot's full scale, because Is at ss_cold was 1.87 times Is at ss_hot at every input (bench bias). The shifter change brought that ratio to 1.53 at the top of the span, which kept the extracted core running at the ss_cold top (note "Fast range stopping at the ss_cold top") but did not lift the lowest source point, because the lower current is spent on larger timing capacitors. No attempt met both the ss_cold rows and the 80 MHz of ss_hot.

Fix
---

The budget above holds the loads' threshold fixed, and every attempt in this note was a change of size, which only trades the ss_cold top against ss_hot's full scale or the ff_hot bottom. Two measurements showed how little was missing and that a lever of the architecture reaches it. A supply sweep of the whole converter on the extracted core at ss_cold gave linearity_fast 1.98% and a gain ratio of 9.39 at 1.70 V, and 1.34% and 9.92 at 1.74 V, so about 0.1 V more headroom closes both rows. Forward body bias of the loads lowers their threshold by about that much without touching the supply. In copies of the extracted netlist with the loads' bulk on an ideal source, 0.15, 0.20, 0.30 and 0.35 V of forward bias gave linearity_fast 3.04, 2.59, 1.86 and 1.48% at ss_cold (the design review, section "Review of the drawn core").

The loads and the enable clamp therefore sit in an n-well of their own, load_well, which vfc_wellbias biases 0.37 V below vdd at ss_cold and 0.03 to 0.05 V below it at 125 C (note "Load well bias"), and vin_min rose from 0.15 to 0.17 V to balance the fast range's top against the slow range's bottom. C_slow went from 42 to 41 units for a gain ratio near 10.5 at tt. On the drawn core, extracted (``signoff sim signoff/vfc.toml gain linearity --samples 0``, five corners):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - linearity_fast
     - 0.09%
     - 1.64%
     - 0.13%
     - 0.30%
     - 0.22%
   * - linearity_slow
     - 1.27%
     - 1.62%
     - 1.03%
     - 0.57%
     - 0.46%
   * - gain ratio
     - 10.66
     - 9.88
     - 11.14
     - 9.63
     - 9.56

With 42 units of C_slow the same run gave 1.57% and 1.63% at ss_cold and gain ratios of 9.77 to 11.40. vin_min of 0.185 V on the old extracted core with the bias (a debug deck) gave 1.70% and 1.44%, so the balance has about 0.1% of room either way.
