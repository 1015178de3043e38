semitone-vfc datasheet
======================

semitone-vfc is a voltage-to-frequency converter macro for SKY130. It converts an input voltage of 0.5 V span into a CMOS pulse rate of 50% duty, on a fast range and on a slow range about ten times lower, and vfc_counter, a gated counter in SystemVerilog, turns that rate into a code. It runs from one supply of 1.62 to 1.98 V over -40 to 125 C. The converter is a square-law linearised relaxation oscillator after "Integrated voltage-controlled oscillator circuit using single-channel m.o.s. technology" (S. Can and C.A.T. Salama, IEE Journal on Electronic Circuits and Systems, 1978, equations 5 to 9).

Operation
---------

The input is lifted by one nfet threshold and drives a square-law pair whose current is mirrored into the two sinks of a source-coupled multivibrator. The multivibrator's swing grows with that current, and its switching delay takes a share of each period that falls as the current rises. The two curvatures balance, so the frequency is close to linear in the input. A squarer and a divide-by-two give fout at half the core rate.

en high runs the converter. vfc_output turns en into run, the core's enable. run rises with en at once, so start-up waits for no clock edge. While run is low the multivibrator is held with its timing capacitor shorted and the divider is reset, with the bias left on, so the first period after en rises starts from a defined state. slow high selects the slow range, which switches 41 capacitor units in parallel with the 4 of the fast range.

en is sampled on the clock edge that would raise fout. Once it has been sampled low, fout ends the high time in progress on its normal edge and stays low, and run falls as soon as the divider holds low on both of its latches. Every pulse on fout is therefore a whole half period, whatever the phase at which en falls. A core that stops with fout high (an input below the span) gives no further clock edge, so a timeout also drops run once en has been low for longer than the slowest half period of fout, and the clamp then ends that high time. The timeout is a MOS capacitor discharged through a res_high_po resistor from the moment en falls and recharged within a few ns when en rises.

The shifter is biased from a poly resistor, so its overdrive, and the pair's with it, rises with temperature and the pair current at the top of the span changes less from -40 to 125 C than the mobility would make it. The same resistor makes the bias follow the supply. At tt the pair overdrive at vin_min moves by about 47 mV from 1.62 to 1.98 V. The full scale rises with the supply as well, and no row measures by how much.

The loads and the enable clamp sit in an n-well of their own, load_well, which is forward-biased below vdd to lower their threshold where the supply is short. The bias is a share of the vsg of a pfet_01v8 diode at low density, taken by a resistor divider whose output is at most 7.7 kohm at nominal resistance and is decoupled to vdd by 0.22 pF, less the drop of a current that a mirror of four times the diode's width injects into the divider's output. That current grows as the diode's vsg falls with temperature, so the forward bias is 366 mV at ss_cold and 53 mV or less at 125 C, and it falls as the supply rises (327 mV at ss, 1.98 V and -40 C). The well draws under 0.001 uA at every corner (wells bench of signoff/behaviour.toml, extracted core, in the same CI run as the characteristics below).

Ports and pins
--------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - supply of every block
   * - vss
     - supply
     - 0 V
     - ground and substrate
   * - vin
     - input
     - vin_min to vin_min + 0.5 V
     - analog input; it sinks the shifter bias, 0.3 to 0.7 uA over the corners
   * - en
     - input
     - CMOS
     - high runs. Low ends fout after the high time in progress, then clamps the multivibrator and resets the divider with the bias left running. A timeout clamps a stalled core
   * - slow
     - input
     - CMOS
     - high selects the slow range
   * - fout
     - output
     - CMOS
     - pulse output, 50% duty

vin_min is 0.17 V, the parameter ``vin_min`` of ip/vfc.spice. Only vfc_core is drawn. Its pins are labelled on metal in the top cell of build/layout/vfc_core.gds: vg, vss and slow on met2, and vdd, run, drain_a and drain_b on met3. run is the enable that vfc_output gives the core.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 125 C
   * - input
     - 0.17 to 0.67 V, from a source of 1 kohm or less
   * - en and slow
     - rail-to-rail CMOS, edges of 1 ns
   * - en
     - raised at least 1 us after vdd reaches its range
   * - fout load
     - 100 fF
   * - counter reference clock
     - 50 MHz (20 ns)

Characteristics
---------------

Every figure of the converter below comes from one whole run of ``signoff run signoff/vfc.toml`` (signoff 1.6c), the one that ``.ci/run`` made on a fresh clone, in which vfc_core is extracted from its drawn layout and vfc_shifter and vfc_output are simulated from their schematics with junction areas and estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 125 C), ff_cold (ff, 1.98 V, -40 C) and ff_hot (ff, 1.62 V, 125 C), with high resistance and capacitance at ss and low at ff. The model rows compare vfc_model with the same transistors, and the counter rows are logic.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Unit
   * - fout at vin_min
     - fast range
     -
     - 38.7
     - 28.4
     - 21.6
     - 72.2
     - 40.4
     - MHz
   * - fout at full scale
     - fast range
     - at least 80
     - 149.9
     - 127.4
     - 83.2
     - 258.5
     - 136.2
     - MHz
   * - fout at vin_min
     - slow range
     -
     - 2.91
     - 2.06
     - 1.93
     - 5.75
     - 4.11
     - MHz
   * - fout at full scale
     - slow range
     -
     - 13.29
     - 12.10
     - 7.46
     - 24.97
     - 14.11
     - MHz
   * - good points
     - 5 inputs on each range
     - at least 10
     - 10
     - 10
     - 10
     - 10
     - 10
     -
   * - gain ratio
     - fast over slow, 10 to 90%
     - 8 to 12
     - 10.66
     - 9.88
     - 11.14
     - 9.63
     - 9.56
     -
   * - linearity
     - fast range, 10 to 90%
     - at most 2
     - 0.10
     - 1.58
     - 0.12
     - 0.38
     - 0.22
     - % of full scale
   * - linearity
     - slow range, 10 to 90%
     - at most 2
     - 1.27
     - 1.62
     - 1.03
     - 0.57
     - 0.46
     - % of full scale
   * - pair overdrive at vin_min
     - lower of line and device
     - at least 100
     - 170
     - 146
     - 170
     - 192
     - 209
     - mV
   * - duty cycle
     - full scale, fast range
     - 45 to 55
     - 48.5
     - 46.9
     - 48.9
     - 48.1
     - 48.7
     - %
   * - start-up
     - en to a settled period, vin_min, fast range
     - at most 200
     - 34.8
     - 37.5
     - 45.0
     - 23.7
     - 53.0
     - ns
   * - power
     - full scale, fast range
     - at most 1.5 at tt
     - 0.703
     - 0.535
     - 0.433
     - 1.155
     - 0.584
     - mW
   * - supply current with en low
     - vin_min
     -
     - 179
     - 113
     - 140
     - 237
     - 192
     - uA
   * - count error, counter in the loop
     - 2 us gate, half scale, fast range
     - at most 1
     - 0.54
     - 0.05
     - 0.21
     - 0.31
     - 0.52
     - counts
   * - model error
     - fast range, 5 inputs
     - at most 3
     - 1.39
     - 1.63
     - 1.91
     - 1.43
     - 2.14
     - % of full scale
   * - model error
     - slow range, 5 inputs
     - at most 3
     - 1.19
     - 1.49
     - 1.84
     - 1.24
     - 1.69
     - % of full scale
   * - temperature coefficient
     - mid-scale, fast range, -40 to 125 C
     - at most 1500 (stretch)
     - 3403
     -
     -
     -
     -
     - ppm/C

Under mismatch (20 fixed-seed samples at tt) the gain ratio lies between 10.43 and 10.73. The counter's own bench, reset test and flow are logic and are given under "Counter".

ss_cold is the tightest corner for both linearity rows. There the loads take most of the supply at the top of the fast range, and the slow range bends at the bottom, and vin_min balances the two (the note "Fast-range linearity and gain ratio at ss_cold"). The temperature coefficient is a stretch row, printed and not gating.

Over-range
~~~~~~~~~~

Above the span the pair current keeps rising with the input until vg reaches vdd, where the shifter's current source has no Vsd left, and the rate is flat from there to an input of vdd. The rate must never fall below the full scale of the same corner and never stop, so an input above the span always reads at or above the full-scale code. The overrange bench of signoff/behaviour.toml (extracted core, in the same CI run as the characteristics above, and the same figures from ``signoff sim signoff/vfc.toml overrange --corner C``) steps the input on the fast range from the top of the span to vdd by 50 mV, each step a 120 ns transient from the clamped state read over its last four periods. Its first step repeats the full-scale row above.

.. list-table::
   :header-rows: 1

   * - Corner
     - fout at full scale
     - lowest fout above it
     - highest fout
     - input within 1% of the highest
     - steps stopped
   * - tt
     - 149.9 MHz
     - 100%
     - 229.7 MHz
     - 1.17 V
     - 0 of 23
   * - ss_cold
     - 127.4 MHz
     - 100%
     - 150.3 MHz
     - 0.92 V
     - 0 of 20
   * - ss_hot
     - 83.2 MHz
     - 100%
     - 111.7 MHz
     - 1.07 V
     - 0 of 20
   * - ff_cold
     - 258.5 MHz
     - 100%
     - 423.6 MHz
     - 1.32 V
     - 0 of 27
   * - ff_hot
     - 136.2 MHz
     - 100%
     - 185.3 MHz
     - 1.12 V
     - 0 of 20

The lowest fout is in percent of the full scale of the same run. The rate rises at every step up to the flat part, and the flat part stays within 0.01% of the highest rate. The highest rate sets the counter's fin constraint.

.. image:: overrange.png

fout against the input from the top of the span to vdd on the fast range at the five corners, from the overrange bench of the whole run of signoff/behaviour.toml.

Transfer curves
---------------

.. image:: transfer.png

fout against the input on each range at the five corners, from the function and linearity benches of the whole run.

.. image:: linearity.png

Deviation of each range from its best-fit line over 10 to 90% of the span, in percent of the range's full scale, from the linearity bench of the whole run. The ss_cold curve of the fast range shows the bend at the top of the span.

Start-up
--------

.. image:: startup.png

fout after en rises with the input at vin_min on the fast range, one trace for each corner, from the startup bench of the whole run. The first period starts from the clamped state, and the start-up figure is the time from en at half the supply to the first rising edge of fout that starts a period within 10% of the settled one.

The figure holds with en raised at least 1 us after vdd reaches its range. The powerup bench of signoff/behaviour.toml (extracted core, in the same CI run as the characteristics above) ramps vdd from 0 in 10 ns with no initial condition, at vin_min on the fast range, and raises en 1 us after the ramp. It gives 34.8 ns at tt, 37.5 at ss_cold, 45.0 at ss_hot, 23.7 at ff_cold and 53.0 at ff_hot, the same as the startup bench. With en tied high or raised sooner, the first settled period comes later than 200 ns after en, because the shifter's bias settles on a sub-microamp current after the supply rises. With en raised 100 ns after the ramp the same bench gives 222 to 486 ns, and with en tied to vdd 305 to 592 ns, the longest at ss_cold (``signoff sim signoff/behaviour.toml powerup`` at the five corners with the bench's en source changed, extracted core).

Enable and disable
------------------

The figures below come from the enable and enable_stalled benches (``signoff sim signoff/vfc.toml enable --corner C``, and likewise enable_stalled), run on the extracted vfc_core with vfc_output from its schematic. The whole run of signoff/behaviour.toml in the same CI run as the characteristics above runs both benches at ss_cold and ff_hot and gives the same figures there. The enable bench runs the fast range at full scale, drops en at eight evenly spaced phases of one fout period, each from the same running state, and raises it again 100 ns later. Its shortest pulse is the shortest high or low time of fout over the eight runs, from the first rise to the end, leaving out the low time that spans the disable. The stop time is the longest time from en falling through half the supply to the last fall of fout before en rises again.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - fout period, running
     - 6.671
     - 7.847
     - 7.342
     - ns
   * - shortest pulse
     - 3.214
     - 3.408
     - 3.553
     - ns
   * - shortest pulse over the period
     - 0.482
     - 0.434
     - 0.484
     -
   * - en falling to fout low for good
     - 3.213
     - 4.624
     - 3.553
     - ns

At ss_cold the shortest pulse is the first high time after run rises, at the start and at the restart alike (3.41 ns against 3.73 ns running), because the multivibrator's first ramp starts from the shorted capacitor. Pulses cut by the disable itself do not occur at any of the eight phases.

The enable_stalled bench forces the state just after en fell on a core stopped with fout high, on the slow range with the input 0.15 V below vin_min, and moves the input to mid-scale 1.5 us later. At every corner fout ends low, run ends low and no pulse is shorter than 30 running periods. At ss_cold the core makes no clock edge before the timeout, so there the timeout itself ends the high time (753.6 ns). The timeout is the time from en falling to its expiry, and the slowest half period of fout over the span is 259.7 ns, on the slow range at vin_min at ss_hot (function bench at ss_hot, extracted core).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Unit
   * - timeout
     - 667.1
     - 752.3
     - 681.8
     - 625.6
     - 563.4
     - ns
   * - timeout over the slowest half period
     - 2.57
     - 2.90
     - 2.63
     - 2.41
     - 2.17
     -

The timeout depends little on the kit's capacitor corner, since the capacitor is gate oxide, and mostly on the resistor corner and the process. A debug deck of vfc_output alone, with the kit's corner files for every combination of ss, tt and ff devices with low, typical and high resistors at -40, 27 and 125 C and at both ends of the supply, gave 517 ns at the least (ss devices, low resistors, 125 C, 1.62 V), 1.99 times the slowest half period, and 828 ns at the most (ff devices, high resistors, -40 C, 1.98 V). ngspice applies the resistor's temperature coefficient: the resistors bench at tt reads res_high_po_0p35 at 0.972 and 1.061 times its 27 C value at -40 and 125 C.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in a transient, so the period jitter below is an estimate from small-signal noise of the blocks, not a simulation of the running converter. The noise bench (``signoff sim signoff/vfc.toml noise``, schematic) runs .noise on two parts at the bottom and at the top of the span:

* the shifter, the pair and the mirrors with a sink held at 0.3 V, for the noise of the charging current Is, from 10 kHz to 100 GHz;
* one load at 2 Is plus the aid's tail, with the gates and the wiring on its drain, for the noise of the level at which the off driver switches.

The table comes from the noise bench at the five corners and scripts/jitter.tcl with the fout of the whole run above. scripts/jitter.tcl averages the current noise over one half period of the core (the window sin(pi f t) / (pi f t)), which moves the whole half period in proportion, and turns the threshold noise into time through the slope of the source ramp, Is over the fast capacitor. Four independent half periods make one fout period. The current noise includes flicker noise from 10 kHz, so the figure is the spread of single periods over a record of about 100 us, and it is dominated by the pair and the mirrors.

.. list-table::
   :header-rows: 1

   * - Corner
     - fout at vin_min
     - rms period jitter
     - fout at full scale
     - rms period jitter
   * - tt
     - 38.7 MHz
     - 45 ps (0.18%)
     - 149.9 MHz
     - 9.0 ps (0.14%)
   * - ss_cold
     - 28.4 MHz
     - 60 ps (0.17%)
     - 127.4 MHz
     - 9.3 ps (0.12%)
   * - ss_hot
     - 21.6 MHz
     - 77 ps (0.17%)
     - 83.2 MHz
     - 16.3 ps (0.14%)
   * - ff_cold
     - 72.2 MHz
     - 25 ps (0.18%)
     - 258.5 MHz
     - 5.0 ps (0.13%)
   * - ff_hot
     - 40.4 MHz
     - 45 ps (0.18%)
     - 136.2 MHz
     - 10.9 ps (0.15%)

A count over a gate of many periods averages this jitter, so at a 2 us gate it adds far less than the one count of the counter's resolution.

Counter
-------

vfc_counter (rtl/vfc_counter.sv) counts the rising edges of fout while a gate of gate_cycles reference clocks is open.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - reference clock, 50 MHz
   * - rst_n
     - input
     - 1
     - asynchronous reset, synchronous release
   * - start
     - input
     - 1
     - a rising edge opens a gate
   * - gate_cycles
     - input
     - 12
     - gate length in clk cycles (100 for 2 us)
   * - fin
     - input
     - 1
     - fout of the converter
   * - count
     - output
     - 16
     - fin rising edges in the last gate
   * - done
     - output
     - 1
     - count is valid; cleared at start

A rising edge of start, seen on clk, clears done and holds the fin side in reset for three clk cycles. The gate then opens for gate_cycles clk cycles and is carried into the fin domain by a two-flop synchroniser, where a 2-bit prescaler and a registered carry count fin. After the gate closes, the fin side returns a ready flag through another synchroniser, about four fin periods and two clk cycles later, and count and done are set together. gate_cycles must be held from start until done. A count is within one of the gate time times the frequency of fin.

When fin stops (en low) or is slower than the gate, a timeout of 128 clk cycles after the gate closes freezes the fin side and returns done with the edges seen, adding the gated edges still in the synchroniser, so a fin that stops after the gate is counted in full and a fin stopped for the whole gate reads 0. done therefore follows start by about gate_cycles + 8 clk cycles and up to four fin periods, and by at most gate_cycles + 135 clk cycles (counter bench at tt: 108 cycles for a 100-cycle gate at full scale on the fast range, 235 with fin stopped).

With a 2 us gate the count is 77 at vin_min and 300 at full scale on the fast range at tt. The ranges give about 222 counts of span at tt and 123 at ss_hot, so a longer gate is needed for finer codes: gate_cycles up to 4095 gives 82 us and up to 21,200 counts at ff_cold at full scale, and about 34,700 with the input above the span, within the 16 bits of count.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - counter bench: 107 cases over both ranges, four phases of fin against clk and of the gate against fin, gates of 1 to 4095 cycles, a 424 MHz fin, fin stopped by en low, fin slower than the gate, en falling 0.5 to 3.5 fin periods after the gate
     - 0 failures (limit 0)
     - ``signoff sim signoff/vfc.toml counter``, Icarus, with vfc_model at tt
   * - reset test: every input unknown or toggling under reset
     - 0 output bits unknown after reset (limit 0)
     - ``signoff sim signoff/vfc.toml reset``, Icarus
   * - stock OpenROAD flow on sky130hd, clk at 20 ns and fin at 2.1 ns, OpenSTA with a 5% derate
     - 0 routing and antenna violations; setup slack 0.067 ns slow and 1.334 ns fast; hold slack 0.206 ns slow and 0.093 ns fast
     - ``signoff sim signoff/vfc.toml flow`` (flow/run.tcl)

fin is constrained at 2.1 ns, the period of 1.1 times the highest rate of any corner at any input up to vdd, rounded down. That rate is 423.6 MHz, at ff_cold with the input from 1.57 V to vdd, from the overrange bench on the extracted core (section "Over-range" above). The constraints and corners of the flow are given in the document "Counter flow".

Model
-----

vfc_model (rtl/vfc_model.sv) is a timed real-number model of the converter for logic simulation in Icarus. Each half period of its core follows the converter's equations, with C, the swing and the delay terms of the range that slow selects:

.. code-block:: text

   overdrive = shift_gain * vin + shift_offset - pair_vth
   Is        = mirror_ratio * pair_beta * overdrive^2
   half      = C * swing(Is) / Is + a + b / sqrt(Is)

The swing is a table over Is for each range, and a + b / sqrt(Is) is the switching delay, a fixed part and a regeneration time that falls as the drivers' gm grows. fout is the core divided by two, so its period is four half periods. vin and slow are sampled at the start of each half period, and below the pair's threshold the core stops with fout where it was. en is sampled on the core edge that would raise fout. Once en is low, fout completes its high time and stays low, and the core is clamped. When en rises after the clamp, the first half period starts at once with fout low. A core stopped below the threshold is clamped as soon as en is low. Instantiated with no parameter file the model gives the typical corner, and the plusarg +vfc_model_params=FILE loads another corner's fit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Fitted from
   * - shift_gain, shift_offset
     - a straight line through a dc sweep of vg against vin of the shifter
   * - pair_beta, pair_vth
     - a square law through the pair current of the core runs from vin_min to 70% of the span
   * - mirror_ratio
     - a line through zero from the pair current to the sink current of the slow-range core runs
   * - c_fast, c_slow
     - the median over the core runs of the capacitance that the middle half of a ramp gives at the sink current
   * - swing table
     - the capacitor's peak-to-peak swing in each core run, scaled by the model's current over the sinks' current
   * - delay_a_fast, delay_b_fast, delay_a_slow, delay_b_slow
     - least squares over the delay samples of the core runs on each range

The model bench (``signoff sim signoff/vfc.toml model --corner C``) fits every parameter at the corner from runs of the shifter and of the extracted vfc_core, driven at vg with the output stage as its load, at ten vg values on each range. They span from 4% of the input span below vin_min to 6% above its top, and none of them is one of the five inputs of the comparison. The model's current is the mirror ratio times the fitted square law, and the law is fitted below the top 30% of the span, where a pair short of drain headroom would leave it, so that such a pair shows in the model error rather than bending the fit onto itself. The tables are over the mirror ratio times the pair current that each run measured. The sinks carry up to 15% more than that at the bottom of the span and up to 8% less where they end a ramp in triode (ss_cold, top of the fast range), so the swing is scaled by the model's current over the sinks' own, and C times the swing over Is keeps the sinks' ramp time. A delay sample is the half period less that ramp at the sinks' current, and the samples feed only the fit of a and b, weighted by the inverse fourth power of the half period, so that each counts by the frequency error it makes in a share of full scale. The bench then runs the model at five inputs on each range and the whole converter on transistors at the same inputs, and prints the largest difference in percent of each range's full scale as the model error rows.

The extracted core's switching delay falls faster with Is than the form's 1/sqrt(Is) at every corner, close to 1/Is on the fast range at tt, ss_hot and ff_cold, so a comes out negative on both ranges and is the fit's intercept rather than a physical fixed delay. On the slow range the form leaves at most 0.65% of a half period. On the fast range it leaves up to 6.5%, largest at the bottom grid point, 4% of the span below vin_min, where a half period counts least in full-scale terms. The largest residual is 663 ps, 6.5% of the half period, at ss_cold on the fast range at 7.0 uA. The largest model error is 2.13% of full scale, at ff_hot at the top of the fast range, where the pair current departs from the fitted law by up to 2.6% of its top current. The table gives the fit and the model error at each corner, from one run of the model bench at that corner (extracted vfc_core, schematic vfc_shifter and vfc_output).

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - a (ps)
     - b (ps at 1 uA)
     - rms residual (ps)
     - largest residual (% of half period)
     - at Is (uA)
     - model error (% of full scale)
   * - tt
     - fast
     - -660
     - 7611
     - 90.9
     - 3.33
     - 9.5
     - 1.31
   * - tt
     - slow
     - -452
     - 3613
     - 5.1
     - 0.03
     - 51.6
     - 1.20
   * - ss_cold
     - fast
     - -189
     - 4968
     - 238.6
     - 6.50
     - 7.0
     - 1.62
   * - ss_cold
     - slow
     - -48
     - 1391
     - 44.0
     - 0.08
     - 10.4
     - 1.49
   * - ss_hot
     - fast
     - -1221
     - 11991
     - 59.8
     - 1.09
     - 7.5
     - 1.89
   * - ss_hot
     - slow
     - -683
     - 2029
     - 7.1
     - 0.01
     - 7.5
     - 1.85
   * - ff_cold
     - fast
     - -391
     - 5273
     - 70.6
     - 5.10
     - 12.8
     - 1.43
   * - ff_cold
     - slow
     - -226
     - 2305
     - 23.3
     - 0.16
     - 75.9
     - 1.24
   * - ff_hot
     - fast
     - -2106
     - 15282
     - 121.9
     - 5.25
     - 9.2
     - 2.13
   * - ff_hot
     - slow
     - -1406
     - 14035
     - 152.4
     - 0.65
     - 9.2
     - 1.69

Layout
------

.. image:: layout.png

vfc_core (the pair, its mirrors, the multivibrator and the load well bias) is drawn by layout/vfc_core.tcl and measures 57.4 by 136.7 um. From the bottom: the square-law pair as an ABBA row with dummies, the interdigitated PMOS mirror between the load well bias on its left and the aid's bias resistor on its right, the interdigitated NMOS mirror with the two sinks, the aid's tail, the drivers in their own deep n-wells with the aid between them, the loads mirrored about the vertical axis with the enable clamp between them, the range switches, then C_fast (four units) and C_slow (41 units) as arrays of equal 5.3 um MIM units, inside a substrate guard ring. The loads and the clamp share one n-well on load_well, which is kept at least 4.5 um from the drivers' deep n-wells and 1.27 um from every n-well on vdd, and is tied to load_well along the top of the load rings at both ends and at the clamp. The load well bias is one pfet row in the mirror's n-well, the reference's two fingers between the injection mirror's eight, the two divider legs and the reference's sink as straight res_high_po resistors, which extract at their drawn length, and the four decoupling MIM units in a column over the upper leg, from which load_well rises in met4 to the loads. signoff/core.toml finds the core clean in DRC (the kit's KLayout deck and Magic's full rules) and LVS, and its extraction is what every row above simulates.

In that extraction the junction of each driver's isolated p-well to its deep n-well is a plain capacitor of 5.7 fF from sink_a or sink_b to vdd (0.12 fF/um2 of p-well area, with no sidewall term and no diode), so it loads the timing nodes, on which each driver's body sits. The kit's pw2dn diode of the same area and perimeter gives 24.7 fF at ss and 1.1 V of reverse bias. With the 19 fF difference added on each sink, a debug deck of the extracted core runs at 80.6 MHz at full scale at ss_hot, against the 83.2 MHz of the characteristics above.

The curves of this datasheet are drawn by ``make plots`` from the last whole run, and the layout plot by ``make layout-plot``.
