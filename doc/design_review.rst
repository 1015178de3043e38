Design review
=============

The plan of semitone-vfc was reviewed before design work began, and a second reading of the plan and the specification added two more cases (S1 and S2). The first cut was then reviewed against its measured figures (findings 10 to 14), and the change that this review led to, a regeneration aid in the multivibrator and a fifth corner, was reviewed again before it was built (findings R1 to R8). Each finding below names the case that failed, its severity, the fix or the reason for none, and the run that covers it. Fatal means that a row of the specification could not be met as planned. Every run named here is a bench of signoff/vfc.toml, and CI runs it at tt, ss_cold, ss_hot, ff_cold and ff_hot unless the row says otherwise. Since the core was drawn, those runs simulate vfc_core extracted from its layout, with the shifter and the output stage as schematics. Design benches (swing, bias, output) stay on the schematic. Figures in rows 1 to 9, S1 and S2 are those of the first cut, run at four corners on the schematic.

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
     - The swing bench ran first, at tt and ss_cold ("Multivibrator swing"). It confirmed the moderate inversion at the bottom. The fix narrows the current range instead: vin_min was 0.3 V (0.15 V since the change reviewed in C1 to C6), so the pair's overdrive is about 0.34 V at the bottom of the span and Is moves about 5:1 over it rather than 12:1. The switching delay bends the fast range the other way. The slow range now deviates by at most 0.78% and the fast range by at most 0.66% at tt, ss_hot and ff_cold, but the fast range reaches 4.74% at ss_cold, where the sinks run out of headroom (note "Fast-range linearity and gain ratio at ss_cold", pending).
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
     - counter_bench with the fault planted (fault early_done of signoff/vfc.toml): 8 of the bench's 107 cases read four short under it, and none without it.
   * - 7
     - Planted circuit fault 2. A pair drawn at L = 0.15 um either fails headroom first or bends the square root by less than the model row's 3%.
     - serious
     - The fault was planned as the PMOS mirror diode alone as pfet_01v8 at L = 1 um. Built that way (schematic and drawn core, clean in DRC and LVS) it moves the mirror ratio from 1.09 to 18, so the sinks carry 430 to 650 uA whatever the pair does and the frequency falls as the input rises. The model is refitted from the faulted blocks at each corner, so only the pair's own square law can show it, and the pair bends off that law by 1.2%: model_fast read 1.37% at tt, and at ss_cold the core stopped at every table point, which fails the bench rather than the row (``signoff sim signoff/vfc.toml model`` at tt and ss_cold in a patched copy, extracted core). The function rows see that fault. The planted fault is therefore the whole PMOS mirror, diode and output, drawn as pfet_01v8 at L = 1 um, a slip in the same block. Its higher threshold lowers the pair's drain, the pair's current bends off the square law by 4.0% at ss_cold, and model_fast reads 5.55% there (1.10% at tt), in the faults check of ``signoff run signoff/vfc.toml --only faults`` on the extracted core.
     - model_fast with the fault planted (fault mirror_diode_length of signoff/vfc.toml, ``signoff run signoff/vfc.toml --only faults``).
   * - 8
     - Planted layout fault. One missing contact among several in parallel leaves LVS clean.
     - minor
     - The fault removes every contact of one sink's source strip, which opens it.
     - LVS of the drawn core with the fault planted (fault sink_contacts of signoff/core.toml).
   * - 9
     - Power table. The mirror branches carry 4 Is, not 2 Is.
     - minor
     - Corrected in the budget.
     - power row at tt (bench fullscale).
   * - S1
     - The counter never returns done when fin is stopped (en low) or slower than the gate, because the fin side never sees the gate change.
     - serious
     - In the clk domain, done is cleared at start, and a timeout of 128 clk cycles after the gate closes resets the fin side and returns done with the count seen so far (0 when fin is stopped).
     - counter_bench: cases stopped_fast, stopped_slow and stopped_long_gate (en low for the whole gate, count 0) and slower_gate_fifth and slower_gate_four_fifths (done with the edges seen). The bench also found that a fin stopping within two fin periods after the gate was counted two short (note "Counter short when fin stops after the gate"), which the timeout path now corrects.
   * - S2
     - overdrive_bottom can pass with less than 0.1 V of real overdrive, because the delay bends the fast range down at the top and moves the line's zero below the pair's threshold.
     - serious
     - overdrive_mv is the lower of the line's figure and the pair's simulated vgs - vth at vin_min. Both are printed as well (line_overdrive_mv, pair_overdrive_mv).
     - overdrive_bottom (bench linearity); tests figures-linearity-line and figures-linearity-pair of tests/measure.test.

Review of the first cut
-----------------------

The first cut was run at four corners and read, with its netlists and measured figures, by a reviewer who had no part in it and who also ran single devices and the multivibrator alone. Its findings changed the plan (a regeneration aid, and ff_hot as a fifth corner).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 10
     - ff, 1.62 V, 125 C. The converter stopped at vin_min and at 25% on the fast range, and its slow range ran at 2.4 times a tenth of the fast one.
     - fatal
     - ff_hot is a locked corner, so every row runs there. The regeneration aid keeps the core running (note "Regeneration aid and its tail current"), and lvt range switches mend the slow range (note "Slow range too fast at ff_hot").
     - Every row of signoff/vfc.toml at ff_hot, on the extracted core; bench swing at ff_hot (stopped_points), which ``make swing`` runs.
   * - 11
     - Loop gain at the bottom of the span. In weak inversion gm(driver)/gm(load) at balance is near 1.3 whatever the widths, and the drawn core adds drain capacitance.
     - fatal
     - The aid, sized with the drawn core's wiring in the swing bench (17 fF from each drain to other nets, 3 fF between the drains, 29 fF from each source, 7 fF between the sources, taken from the extraction of the drawn core). The cross-coupling wires of the drawing are kept apart with a vss shield, because 5 fF between the drains stopped the extracted core at ss_cold. On the extracted core the fast range still decayed at mid-scale at ff_hot with 17 uA of tail, and a shorter bias resistor (22 uA) mended it. With the 5.3 um capacitor units of the later change (C1 to C6) about 15 uA is enough again, and the resistor is 260 um.
     - function_corners and startup at every corner on the extracted core (signoff/vfc.toml with the layout key).
   * - 12
     - Headroom at ss_cold and full scale. The lowest source point is near 0 V against the 0.10 V that the sinks need.
     - serious
     - Not reached. The budget in volts and the attempts are in the note "Fast-range linearity and gain ratio at ss_cold". linearity_fast and gain_ratio stay unmet at ss_cold.
     - linearity_fast and gain_ratio at ss_cold; bench swing at ss_cold, figure source_low_v_span10 (the lowest source point at the pair's full-scale current).
   * - 13
     - The first cut's headroom note proposed driver gates shifted down from the drains, which lowers the sinks by the shift.
     - serious
     - Not taken, and the note is corrected.
     - None, a direction not built.
   * - 14
     - A shifter overdrive that rises with temperature, or a higher vin_min.
     - serious
     - Neither was taken with the aid. The runs of the aid showed that the ss_cold top and the ss_hot full scale pull Is in opposite directions at a fixed ratio of 1.87 (bench bias). Once the extracted core stopped at the ss_cold top, the shifter's overdrive was made to rise with temperature, a change reviewed on its own (C1 to C6 below). A higher vin_min is not taken.
     - bench bias at every corner; function_corners at ss_cold and ss_hot.

Review of the operating-window change
-------------------------------------

Before the aid was built, a reviewer who had no part in the design read only the specification and the changed plan, sized a core of its own by the plan's rules, and worked start-up with the aid, the bottom of the span at ff_hot, the top at ss_cold, the slow range and the gain ratio through it in ngspice. Its core and currents differ from the design's (Is of 2 to 3 uA at vin_min against 5.7 to 16.5 uA here), so its figures show mechanisms, and the design's own runs are named beside each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The aid's current also flows through the diode loads, so in weak inversion it cannot lift gm/I above the devices' own ratio, and alone it is no latch. The reviewer's core stopped or decayed at vin_min at ff_hot or ff_cold for every load width it tried.
     - fatal
     - Confirmed in part. The aid helps because its gm is not degenerated by the timing capacitor, and the balance condition 2 C (gm_d + gm_aid - g_load) > gm_d C_drain sets C_fast as well as the tail. With 5 um capacitor units and a 6 um aid the design runs at every current from 4 to 40 uA at ff_hot (bench swing, schematic with the drawn wiring), and 4.8 um units stop it at mid-scale. The extracted core needed about 22 uA of tail at ff_hot to keep mid-scale from decaying, and about 15 uA once the units grew to 5.3 um (C2 below).
     - bench swing at ff_hot (stopped_points); function_corners and startup at ff_hot on the extracted core.
   * - R2
     - The top of the span at ss_cold is about 0.12 V short of the 0.10 V that the sinks need, not 0.03 V.
     - fatal
     - Accepted. No sizing reaches it (note "Fast-range linearity and gain ratio at ss_cold"). On the extracted core the fast range then stopped at 90 and 100% of the span at ss_cold, with both sources near 0.04 V and the sinks in triode, until the shifter's overdrive was made to rise with temperature (C1 below).
     - linearity_fast and gain_ratio at ss_cold, pending; bench swing at ss_cold (source_low_v_span10).
   * - R3
     - The aid's tail has no headroom at ss_cold, so the aid fades there and the model must treat it as corner-dependent.
     - serious
     - Accepted. The tail is a long nfet_01v8 mirror in triode at ss_cold, and the model's swing and delay tables are fitted at each corner.
     - model_fast and model_slow (bench model), whose tables are fitted at each corner from the extracted core with its aid.
   * - R4
     - No cell or bench defines the aid's bias, and a self-biased one without start-up stays off.
     - serious
     - The bias is two resistors of the kit into an nfet diode, with no feedback loop, so it has one operating point and needs no start-up device.
     - startup at every corner on the extracted core.
   * - R5
     - The tail is five to seven times the bottom Is of the reviewer's core, and a power figure of 1.9 mW follows if the plan's ff_cold bottom current were right.
     - serious
     - The design's Is at vin_min is 5.7 to 16.5 uA and at full scale 30 to 79 uA (bench bias), and its tail is 12 to 23 uA (bench swing, aid_tail_ua, at the operating point).
     - bench bias and bench swing; power at tt.
   * - R6
     - A fixed tail bends the bottom of the fast range, so that linearity_fast and the line's overdrive_bottom figure fall.
     - serious
     - Checked on the design rather than changed. A tail that tracks Is stopped the core at the bottom of the span at ff_cold and ff_hot (note "Regeneration aid and its tail current").
     - linearity_fast and overdrive_bottom at every corner on the extracted core.
   * - R7
     - The aid treats the two ranges differently, and the reviewer's gain ratio reached 8.11 at ff_cold, with the mismatch samples run at tt alone.
     - serious
     - C_slow is sized from the simulated ratios. The mismatch row's corners are set by the locked limits.
     - gain_ratio at every corner and gain_ratio_mismatch at tt.
   * - R8
     - The budget has no row for the aid's tail and bias.
     - minor
     - They draw about 23 uA at tt (a tail of 17 uA and a third of that in the bias), within the power budget.
     - power at tt; the supply current with en low (bench startup).

Review of the shifter's temperature coefficient
-----------------------------------------------

The extracted core stopped at 90 and 100% of the span at ss_cold, with both sources at 0.037 V and the sinks in triode, and a 15% larger C_fast that made it run there left ss_hot at 72.8 MHz. The pair current at the top of the span was 1.87 times higher at ss_cold than at ss_hot, almost all of it from mobility. The change gives the shifter a poly resistor bias and a narrow diode, so that the pair's overdrive rises with temperature, lowers vin_min to 0.15 V, enlarges the capacitor units to 5.3 um and shortens the aid's tail. Before it was built, a reviewer who had no part in the design read only the specification and the changed plan, with the debug figures of the extracted core, and worked the cases below in ngspice (the shifter and pair at every corner and crossing, a balanced half-circuit of the multivibrator) and by hand. Figures in the "Fix" column come from debug decks of the extracted netlist unless a bench is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The ss_cold fast range still bends at the top (58.2, 85.4, 104.2 and 108.9 MHz at 25 to 90%), 3.8% of full scale off its line. The top current falls only from 55.8 to 51.2 uA, and the ratio of 1.54 comes mostly from raising ss_hot.
     - fatal
     - Accepted for linearity_fast, which stays pending at ss_cold. The sinks were widened from 30/1 to 60/1, which keeps a 0.11 V drain swing at the ss_cold top against 0.06 V. The suggested 120/1 left ss_hot at 79.8 MHz and the top still bent (89.8 and 96.5 MHz at 75 and 100%).
     - linearity_fast, gain_ratio and function_corners at ss_cold.
   * - C2
     - With the smaller tail, the oscillation condition at the ff_hot bottom allows 68 fF of drain capacitance (56 fF with high-resistance passives) against about 65 fF drawn.
     - major
     - Run at the crossing it names. With ff devices and high passives at 1.62 V and 125 C the bottom runs at 27.9 MHz with a 0.137 V drain swing, because the high capacitance raises C_fast as well. At ff_hot the 60/1 sinks raised the swing at 25% from 0.061 to 0.073 V.
     - function_corners and startup at ff_hot; the crossings (make crossings).
   * - C3
     - The full scale at ss_hot keeps only about 3% over 80 MHz.
     - minor
     - No fix within the change. The wider sinks take about 1% of it.
     - fullscale_frequency at ss_hot.
   * - C4
     - The tempco stretch row stays above 1500 ppm/C, because mid-scale still falls from 85.4 MHz at ss_cold to 50.6 MHz at ss_hot.
     - minor
     - None. It is a stretch row.
     - tempco at tt.
   * - C5
     - The resistor bias follows the supply, so the pair overdrive at vin_min moves 47.5 mV from 1.62 to 1.98 V at tt (32.5 mV before), and the full scale about 5.7%.
     - minor
     - None. No row measures the full scale's supply sensitivity.
     - None. No row covers supply pushing.
   * - C6
     - The shifter bias is 0.29 to 0.88 uA over the corners, crossings and supplies, not 1 to 2 uA, and the diode sits at 0.10 to 0.31 V of overdrive, which is moderate inversion at the cold ff crossings.
     - minor
     - The shifter's comments and the datasheet give those figures.
     - bench bias (shifter_bias_bottom_ua).

Review of the drawn core
------------------------

The whole converter with vfc_core drawn and extracted was reviewed in three parts by reviewers who had no part in the design: the headroom at ss_cold with trial decks on copies of the extracted netlist, the netlists, model and fixture against the kit's model cards, and the behaviour outside the rows. A last reviewer read the changed plan alone. The rows below are the findings that the load well, the shifter bias, the fixture, the model's delay, the enable logic, the over-range input and the wait for en after power-up answer. Finding 16 is superseded by finding 24. Unless a row says otherwise, its figures come from ``signoff sim signoff/vfc.toml BENCH --samples 0`` on the drawn core, extracted, at the five corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 15
     - ss_cold, full scale, fast range. The load needed 1.002 V and the off driver 0.598 V, so the lowest source point was 0.020 V, with linearity_fast at 5.78% and a gain ratio of 7.20. The note that judged this out of reach was wrong, because 0.1 V more supply closed it.
     - fatal
     - The loads and the clamp sit in an n-well of their own at load_well, forward-biased by 0.37 V at ss_cold. vin_min rose to 0.17 V and C_slow fell to 41 units. linearity_fast is now 1.64% and linearity_slow 1.62% at ss_cold, with gain ratios of 9.56 to 11.14 over the corners (note "Fast-range linearity and gain ratio at ss_cold").
     - linearity_fast, linearity_slow and gain_ratio at every corner, and planted fault 1 on gain_ratio in the faults check of ``signoff run signoff/vfc.toml``.
   * - 17
     - res_xhigh_po loses its temperature coefficient in ngspice (1.272 Mohm at -40, 27 and 125 C) and makes no noise in .noise, which hid a shifter source with 41 mV over its Vdsat at ss_hot in silicon.
     - serious
     - A one-resistor sweep (bench resistors) showed that ngspice applies res_high_po's coefficient (0.972 times at -40 C and 1.061 times at 125 C) and its thermal noise, and not res_xhigh_po's. The shifter is biased through res_high_po_0p35 of 350 um, with no res_xhigh_po left in ip/. The source keeps a Vsd of 227 mV or more, 173 mV over its Vdsat, at every corner (note "Shifter bias resistor"). The finding's 83 and 41 mV were Vsd over Vdsat.
     - bench bias at five corners, bench noise, tempco at tt.
   * - 18
     - The model's switching delay was the half period less C times the swing over Is, worked back from the very block run that it modelled, so at every table point the model repeated the transistors.
     - serious
     - The delay is t_d = a + b / sqrt(Is) on each range, fitted by weighted least squares over ten vg points of the extracted core from -4 to 106% of the span, none at the five inputs that the rows compare, and the swing stays a table over current. The pair's square law is fitted from vin_min to 70% of the span, so a pair that leaves it at the top shows in the error (note "Mirror fault absorbed by the square-law refit"). The fit leaves at most 6.5% of a half period on the fast range (ss_cold, below the span) and 0.65% on the slow range, and in the CI run model_fast and model_slow read 1.39 to 2.14% and 1.19 to 1.84% at the five corners. In the same run's faults check, planted fault 2 gives model_fast of 12.47% at ss_cold, 4.91% at ss_hot, 4.64% at ff_hot, 3.32% at tt and 2.19% at ff_cold, where the model bench before this change gave 4.96% at ss_cold and 1.19% at tt.
     - model_fast and model_slow at five corners; planted fault 2 in the faults check of ``signoff run signoff/vfc.toml``.
   * - 19
     - en falling while fout was high reset the divider at once, leaving pulses of 0.78 to 2.14 ns on fout at ff_hot and ss_cold.
     - serious
     - vfc_output makes run, which clamps the core and resets the divider, and finding 25 sets when it falls. en dropped at eight phases of fout's period at full scale leaves no pulse shorter than 0.434 of the running period at ss_cold, 0.482 at tt and 0.484 at ff_hot, and fout is low for good 3.2 to 4.6 ns after en falls. The shortest pulse at ss_cold is the first high time after en rises again, from the first ramp out of the shorted capacitor, not the disable.
     - enable bench at ss_cold and ff_hot (row enable_pulse of signoff/behaviour.toml).
   * - 20
     - Input above the span at ss_cold, before the load well. The rate fell from 105 MHz at the top of the span to 92.5 MHz 0.15 V over it and stopped from 0.175 V over, and at ff_cold it reached 452 MHz, beyond the 3.0 ns at which the counter was timed.
     - serious
     - No circuit was added. With the load well the sinks keep their headroom above the span, and the rate rises with the input until vg reaches vdd and the shifter's source runs out of Vsd, then stays flat to vdd within 0.01%. From the top of the span to vdd the lowest rate is 100% of full scale at all five corners, with no stop, and the highest rates are 229.7 MHz at tt, 150.3 at ss_cold, 111.7 at ss_hot, 423.6 at ff_cold and 185.3 at ff_hot. The counter's fin domain is timed at 2.1 ns, and the flow closes with 0.067 ns of setup slack at its slow corner, after the fin side's enable was kept to the carry alone (note "Counter misses its fin period at the slow corner").
     - bench overrange at the five corners (rows overrange_lowest, overrange_stops and overrange_counter_rate of signoff/behaviour.toml); the flow bench's slack; the counter bench's direct case at 424 MHz.
   * - 21
     - Each driver's isolated p-well junction to the deep n-well extracts at 5.7 fF, against 25 to 35 fF from the kit's diode, on the timing nodes.
     - serious
     - Not changed, because the drivers keep their bodies on their sources as the plan asks. The extraction of the redrawn core gives it as a plain 5.7 fF from sink_a and from sink_b to vdd, with no diode (the extracted netlist, read). The kit's pw2dn diode of the same area and perimeter gives 24.7 fF at ss and 1.1 V of reverse bias. In a debug deck of the extracted core with the 19 fF difference added from each sink to vdd, the full scale at ss_hot falls from 83.2 to 80.6 MHz. With 25 fF added it falls to 79.9 MHz, and the gain ratio reads 10.25 at tt, 9.62 at ss_cold and 10.76 at ss_hot. The gap stays open in signoff/pending as a fault of the extraction.
     - the extracted netlist read; debug decks of the extracted core with the added capacitance (fullscale and gain benches at tt, ss_cold and ss_hot).
   * - 22
     - en and slow were driven by ideal sources.
     - minor
     - The fixture, the swing and output benches and the model bench's core deck drive en and slow through 50 ohm with 1 ns edges.
     - every bench that includes the fixture.
   * - 23
     - A current limit on the pair at about 1.2 times full scale. In series it sits in triode inside the span and lowers the full scale at ss_hot by 7 to 12%, and as a shunt it needs a knee sharper than MOS devices give.
     - fatal
     - No limiter was built, and nothing sits in series with the pair, the mirrors or the sinks. The over-range input is answered by the rate itself (finding 20), and the full scale at ss_hot stays 83.2 MHz.
     - bench overrange at the five corners; fullscale_frequency at ss_hot.
   * - 24
     - A well divider that scales with vdd put 0.37 V of forward bias on the loads' sources at 1.98 V and 125 C, and its 45 kohm let well current turn the parasitic pnp on. The drains also rise by the loads' threshold drop, which voided the squarer's input budget at ff.
     - serious
     - vfc_wellbias takes a share of a pfet_01v8 diode's vsg at low density, and a mirror of four times the diode's width injects into the well as that vsg falls, so the bias falls steeply with temperature and falls as the supply rises (note "Load well bias"). Its output resistance is 7.7 kohm at ss and -40 C and 2.9 kohm at ss and 125 C (a deck of the bias alone), decoupled to vdd by 0.22 pF. The largest forward bias is 366 mV at ss_cold and 327 mV at ss, 1.98 V, -40 C, and 53, 33 and 28 mV at ss_hot, ff_hot and ff, 1.98 V, 125 C. The well draws under 0.001 uA everywhere, running or with en low. On the swing bench (schematic multivibrator with the well bias, Is of 4 to 25 uA) the drains sit at 1.25 to 1.33 V at ff_cold and 1.15 to 1.27 V at ff_hot, up to 0.08 V over the squarer's 1.25 V budget, and function_corners and duty_cycle still hold at both corners.
     - the wells bench in signoff/behaviour.toml (well_current, forward_bias_cold and forward_bias_hot rows, with en low too); function_corners and duty_cycle at ff_cold and ff_hot; the swing bench's drain level at ff_cold and ff_hot.
   * - 25
     - run falling once en and fout were both low, decided combinationally, cut a rising pulse in a window of 0.25 to 0.5 ns, and a core stalled with fout high never dropped run.
     - serious
     - en is copied into a latch while clk is low, beside the divider's master, and the divider's next state and the decision to stop both read that one node, so they cannot disagree. A timeout of 0.56 to 0.75 us at the five corners (517 ns at the worst resistor corner in a deck of the output stage alone), 2 to 2.9 times the slowest half period of the span (259.7 ns, slow range at vin_min at ss_hot), drops run for a stalled core. With en low, fout high and the input below the span, moving the input to mid-scale ends with fout and run low and no pulse shorter than 31.7 periods of the running output, at all five corners. The startup bench fails unless run is low before en rises.
     - enable_stalled bench at ss_cold and ff_hot (rows enable_stalled_pulse, enable_stalled_fout and enable_stalled_run of signoff/behaviour.toml); startup at every corner.
   * - 26
     - res_high_po for the shifter's bias spreads (vdd - Vsg) / R about 2.9:1 over the corners, and its high corner and coefficient lower the ss_hot full scale.
     - serious
     - The sweep ran before the swap. The bias spreads 0.30 to 0.67 uA (2.2:1) at the five corners, the high resistor corner adds 10.1% to res_high_po, and the top sink current at ss_hot rose 0.7% with the swap. With vin_min at 0.17 V the full scale at ss_hot is 83.2 MHz and the overdrive at vin_min at least 146 mV.
     - bench bias at five corners; fullscale_frequency and overdrive_bottom at every corner.
   * - 27
     - en raised 100 ns after vdd rose from 0. The first settled period came 222 to 486 ns after en.
     - serious
     - en is raised at least 1 us after vdd reaches its range.
     - row powerup_start of signoff/behaviour.toml (powerup bench).

Review of the load well bias
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The bias that the plan asks for, a share of a diode's voltage, was built in the form of the note "Load well bias": a low-density pfet_01v8 diode, a divider of two res_high_po legs, and a mirror four times the diode's width that injects into load_well. After it was built and run, a reviewer who had no part in it read only the specification, the plan's operating window and budgets, the two netlists and that note, and worked cases in ngspice decks of its own (the bias alone at every corner, crossing and supply, 20 mismatch draws, a supply ramp, and a multivibrator with ideal sinks) and by hand. It found the bias within every limit of the plan: at most 0.385 V at -40 C (the kit's sf section, 0.392 V with 3 sigma of mismatch), under 0.063 V at 125 C, at most 9.4 kohm, one operating point from 25 starts, and within 5 mV of its final value 9.5 ns after a supply ramp, never above vdd.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - ff, 1.98 V, -40 C, bottom of the span. The bias of 0.286 V raises the drains' common mode from 1.188 to 1.251 V against the squarer's 1.25 V budget, and their peaks to 1.30 to 1.33 V.
     - serious
     - Not fixed. The squarer was not shown to fail: function_corners and duty_cycle hold at ff_cold on the extracted core, and the output bench passes at every crossing. The budget miss stands in signoff/pending with the swing bench's figures (1.25 to 1.33 V at ff_cold).
     - swing bench at ff_cold and ff_hot; function_corners and duty_cycle at ff_cold.
   * - W2
     - The bias falls as the supply rises, 0.368 to 0.329 V at ss and -40 C from 1.62 to 1.98 V, where the plan asks for a bias that follows a diode and not vdd.
     - minor
     - Accepted. It moves in the safe direction for every junction limit, and the rows hold at both ends of the supply at their corners.
     - wells bench at ss_cold and at ss, 1.98 V, -40 C.
   * - W3
     - The netlist's comments did not match the simulation: the injection carries 1.8 times the reference's current, not four, and the reference's vsg at ss_cold is 0.82 V.
     - minor
     - Comments corrected.
     - the netlist read.

