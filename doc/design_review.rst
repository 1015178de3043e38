Design review
=============

The plan of semitone-vfc was reviewed before design work began, and a second reading of the plan and the specification added two more cases. Each finding below names the case that failed, its severity, the fix or the reason for none, and the run that covers it. Fatal means that a row of the specification could not be met as planned. Every run named here is a bench of signoff/vfc.toml on the schematic, and CI runs it at tt, ss_cold, ss_hot and ff_cold unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Start-up at the lowest input. With the bias switched by en, about 1 uA of pair current had to slew both mirror gates before the first period, 0.2 to 0.5 us against the 200 ns limit.
     - fatal
     - en never reaches the shifter, the pair or the mirrors. While en is low, vfc_multivibrator holds drain_b at vdd and shorts the timing capacitor, and the divider is held reset, so the first ramp starts from zero with the bias settled.
     - startup row (bench startup), which also prints the supply current with en low (120 uA at vin_min at tt).
   * - 2
     - Linearity over 10 to 90% of the span. The swing follows the square root of Is only in strong inversion, and at the planned densities the loads sit in moderate inversion at the bottom of the span, where f goes as the square of the overdrive.
     - fatal
     - The swing bench ran first, at tt and ss_cold (doc/swing.rst). It confirmed the moderate inversion at the bottom. The fix narrows the current range instead: vin_min is 0.3 V, so the pair's overdrive is about 0.34 V at the bottom of the span and Is moves about 5:1 over it rather than 12:1. The switching delay bends the fast range the other way. The slow range now deviates by at most 0.78% and the fast range by at most 0.66% at tt, ss_hot and ff_cold, but the fast range reaches 4.74% at ss_cold, where the sinks run out of headroom (doc/failures/ss-cold-headroom.rst, pending).
     - linearity_fast and linearity_slow (bench linearity); the swing bench at tt and ss_cold, run by ``make test``.
   * - 3
     - Full scale at ss_hot. A 150 MHz target at tt gave 75 to 83 MHz at ss_hot, and 255 MHz at ff_cold, above the counter's constraint.
     - fatal
     - The target at tt is about 175 MHz with the delay included. The design gives 160 MHz at tt and 81.8 MHz at ss_hot, and 290 MHz at ff_cold. The counter's fin domain is planned at 3.3 ns with a 2-bit prescaler and a registered carry.
     - fullscale_frequency (bench fullscale). The counter's timing rows wait for its flow.
   * - 4
     - overdrive_bottom and headroom. With its body at vss, the shifter gave vg a gain of 1.2 over vin, so the row read low and the pair left saturation at the top of the span at ss_cold.
     - fatal
     - The shifter's nfet has its body on its source (its own p-well in deep n-well), and its gain is 0.996 to 0.999 at the four corners (bench bias). vin_min is set from the row's own figure.
     - overdrive_bottom (bench linearity); pair and shifter margins in bench bias.
   * - 5
     - Gain ratio. The source nodes carry 30 to 45 fF of parasitics and the delay lowers the fast slope, so a capacitor ratio of 12 gave a gain ratio of 7 to 9.
     - serious
     - C_slow is sized from the simulated ratios (2.56 pF against 0.25 pF of C_fast). The ratio is 9.65 at tt, 11.36 at ss_hot and 8.40 at ff_cold, but 6.98 at ss_cold, where the fast range bends down for lack of headroom, so the row is pending there.
     - gain_ratio (bench gain) and gain_ratio_mismatch (20 samples at tt).
   * - 6
     - Planted logic fault. A synchroniser cut to one flop changes nothing in Icarus, which has no metastability.
     - serious
     - The fault is done raised on the fin edge that closes the gate, before the registered carry lands. The counter's timeout path adds a pending carry on the clk side alone, so the fault still reads short.
     - counter_bench with the fault planted, not built yet (signoff/pending).
   * - 7
     - Planted circuit fault 2. A pair drawn at L = 0.15 um either fails headroom first or bends the square root by less than the model row's 3%.
     - serious
     - The fault is the PMOS mirror diode as pfet_01v8 at L = 1 um, which puts the pair in triode at the top of the span.
     - model_fast with the fault planted, not built yet (signoff/pending).
   * - 8
     - Planted layout fault. One missing contact among several in parallel leaves LVS clean.
     - minor
     - The fault removes every contact of one sink's source strip, which opens it.
     - LVS of the drawn core with the fault planted, not built yet (signoff/pending).
   * - 9
     - Power table. The mirror branches carry 4 Is, not 2 Is.
     - minor
     - Corrected in the budget.
     - power row at tt (bench fullscale).
   * - 10
     - The counter never returns done when fin is stopped (en low) or slower than the gate, because the fin side never sees the gate change.
     - serious
     - In the clk domain, done is cleared at start, and a timeout of 128 clk cycles after the gate closes resets the fin side and returns done with the count seen so far (0 when fin is stopped).
     - counter_bench, not built yet (signoff/pending names both cases).
   * - 11
     - overdrive_bottom can pass with less than 0.1 V of real overdrive, because the delay bends the fast range down at the top and moves the line's zero below the pair's threshold.
     - serious
     - overdrive_mv is the lower of the line's figure and the pair's simulated vgs - vth at vin_min. Both are printed as well (line_overdrive_mv, pair_overdrive_mv).
     - overdrive_bottom (bench linearity); tests figures-linearity-line and figures-linearity-pair of tests/measure.test.
