# semitone-vfc

semitone-vfc is a voltage-to-frequency converter macro for SKY130. It turns an analog input of 0.5 V span into a pulse rate that reaches 80 MHz or more at full scale on its fast range, with a second range ten times slower, and a gated counter in SystemVerilog turns that rate into a code. It serves chips that digitise slow sensor and supply voltages through a counter.

The converter is a square-law linearised relaxation oscillator after the v.c.o. of "Integrated voltage-controlled oscillator circuit using single-channel m.o.s. technology" (S. Can and C.A.T. Salama, IEE Journal on Electronic Circuits and Systems, 1978, equations 5 to 9). A matched nfet_01v8 pair in saturation sets the charging current Is of a source-coupled multivibrator, and Is is square-law in the pair's overdrive. In the article's analysis the multivibrator swings its timing capacitor by an amount that grows with the square root of Is, so that the frequency grows with the square root of Is and becomes linear in the input. The loads of this design are not in strong inversion over the whole span, and the measured swing does not follow that law. On the swing bench at tt (`make swing`, schematic, with the wiring of the drawn core added as capacitors) the swing across the capacitor falls from 123 mV at 4 uA to 76 mV at 18 uA, where the regeneration aid's fixed tail sets most of the drain swing, and then grows only as about Is to the power 0.25, to 92 mV at 40 uA. The frequency therefore grows faster than the square root of Is over the lower part of the span. The switching delay, 42 to 47 fC divided by Is at tt (11.7 ns at 4 uA, 1.08 ns at 40 uA), bends the top of the span the other way, and the converter's linearity comes from the balance of the two. The shifter's overdrive rises with temperature, so the pair current at the top of the span is 1.53 times higher at ss_cold than at ss_hot (bench bias), against 1.87 with the earlier shifter bias, which followed the mobility.

At ss_cold the pfet_01v8 loads take about 1 V of the 1.62 V supply, which left the sinks in triode at the top of the fast range. The loads and the enable clamp therefore sit in an n-well of their own, load_well, which vfc_wellbias forward-biases to lower their threshold where the supply is short. vfc_wellbias takes a share of a low-density pfet_01v8 diode's vsg through a resistor divider, and a mirror of four times the diode's width injects current into the divider's output as that vsg falls, so the bias is 0.37 V at ss_cold and 0.03 to 0.05 V at 125 C, and falls as the supply rises (wells bench of signoff/behaviour.toml, extracted core).

```
 vin ──► vfc_shifter ──vg──► ┌──────────────── vfc_core ─────────────────┐
         nfet diode in its   │ vfc_pair: nfet_01v8 pair ─► pfet_lvt mirror│
         own p-well, pfet    │           ─► nfet mirror ─► two sinks      │
         source              │ vfc_multivibrator: nfet_01v8_lvt drivers,  │
 slow ─────────────────────► │   pfet_01v8 loads, C_fast, C_slow switched │
       ┌── run ────────────► │   and the clamp, held while run is low     │
       │                     │ vfc_wellbias: load_well, the loads' n-well │
       │                     └────────── drain_a, drain_b ────────────────┘
       │                                       │
       │                                       ▼
 en ─► vfc_output: squarer ─► divide by 2 (reset while run is low) ─► buffer ─► fout ─► vfc_counter
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | supply of every block |
| vss | supply | 0 V | ground and substrate |
| vin | input | vin_min to vin_min + 0.5 V | analog input; it sinks the shifter bias (at most 2 uA). Above the span, up to vdd, the rate never falls below its full-scale value and never stops |
| en | input | CMOS | high runs, once raised at least 1 us after vdd reaches its range; low stops fout after its next falling edge, so no pulse is cut short, then clamps the multivibrator and holds the divider reset, with the bias left running; a stalled core is clamped after a timeout of 0.56 to 0.75 us |
| slow | input | CMOS | high selects the slow range (about a tenth of the gain) |
| fout | output | CMOS | pulse output, 50% duty, drives 100 fF |

vin_min is the parameter `vin_min` of ip/vfc.spice.

vfc_counter (rtl/vfc_counter.sv) counts the rising edges of fout while a gate of gate_cycles reference clocks is open. The gate is opened and closed in the clk domain and carried into the fin domain by a two-flop synchroniser, and a 2-bit prescaler with a registered carry keeps the fin domain short. When fin stops (en low) or is slower than the gate, a timeout of 128 clk cycles after the gate closes returns done with the edges seen, including those still in the synchroniser.

vfc_model (rtl/vfc_model.sv) is a timed real-number model of the converter for Icarus, with the same ports as vfc. The counter's bench runs around it.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | reference clock (50 MHz) |
| rst_n | input | 1 | asynchronous reset, synchronous release |
| start | input | 1 | a rising edge opens a gate |
| gate_cycles | input | 12 | gate length in clk cycles (100 for 2 us) |
| fin | input | 1 | fout of the converter |
| count | output | 16 | fin rising edges in the last gate |
| done | output | 1 | count is valid; cleared at start |

## Results

The figures below are from one `signoff run signoff/vfc.toml` of this design (signoff 1.6c), the one that `.ci/run` made on a fresh clone, in which vfc_core is extracted from its drawn layout (build/layout/vfc_core.gds, with its wiring capacitance) and vfc_shifter and vfc_output are simulated from their schematics with junction areas and estimated wire loads. The model rows compare vfc_model, fitted at each corner, with those transistors, and the counter's bench, reset test and flow are logic, run once. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ss_hot (ss, 1.62 V, 125 C, high R and C), ff_cold (ff, 1.98 V, -40 C, low R and C) and ff_hot (ff, 1.62 V, 125 C, low R and C). vin_min is 0.17 V.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| good points, 5 inputs on each range | at least 10 | 10 | 10 | 10 | 10 | 10 | met |
| fout at full scale, fast range | at least 80 MHz | 149.9 | 127.4 | 83.2 | 258.5 | 136.2 | met |
| gain ratio, fast over slow | 8 to 12 | 10.66 | 9.88 | 11.14 | 9.63 | 9.56 | met |
| gain ratio under mismatch, 20 samples at tt | 8 to 12 | 10.43 to 10.73 | | | | | met |
| linearity, fast range | at most 2% of full scale | 0.10 | 1.58 | 0.12 | 0.38 | 0.22 | met |
| linearity, slow range | at most 2% of full scale | 1.27 | 1.62 | 1.03 | 0.57 | 0.46 | met |
| pair overdrive at vin_min | at least 100 mV | 170 | 146 | 170 | 192 | 209 | met |
| duty cycle at full scale | 45 to 55% | 48.5 | 46.9 | 48.9 | 48.1 | 48.7 | met |
| start-up at vin_min | at most 200 ns | 34.8 | 37.5 | 45.0 | 23.7 | 53.0 | met |
| power at full scale | at most 1.5 mW at tt | 0.703 | | | | | met |
| counter in the loop, 2 us gate | at most 1 count | 0.54 | 0.05 | 0.21 | 0.31 | 0.52 | met |
| model against transistors, fast range | at most 3% of full scale | 1.39 | 1.63 | 1.91 | 1.43 | 2.14 | met |
| model against transistors, slow range | at most 3% of full scale | 1.19 | 1.49 | 1.84 | 1.24 | 1.69 | met |
| counter bench around the model | 0 failures | 0 | | | | | met |
| counter outputs unknown after reset | 0 | 0 | | | | | met |
| counter routing and antenna violations | 0 | 0 | | | | | met |
| counter setup slack, slow and fast, fin at 2.1 ns | at least 0 ns | 0.067 and 1.334 | | | | | met |
| counter hold slack, slow and fast | at least 0 ns | 0.206 and 0.093 | | | | | met |
| temperature coefficient at mid-scale (stretch) | at most 1500 ppm/C | 3403 | | | | | missed, gates nothing |

The pair overdrive is the lower of the fast-range line's zero-frequency input and the simulated vgs - vth of a replica pair unit at vin_min. ss_cold is the tightest corner for both linearity rows, because vin_min balances the top of the fast range, where the loads take most of the supply, against the bottom of the slow range (note "Fast-range linearity and gain ratio at ss_cold" in doc/failures/). The faults check of the same run counts all three planted faults of signoff/vfc.toml: fault 1 (the slow switches on the inverted range signal) brings the gain ratio to 0.090 to 0.105 at the five corners, fault 2 (the PMOS mirror as pfet_01v8 at L = 1 um) brings model_fast over 3% at four of the five corners (12.47% at ss_cold, 3.32% at tt, and 2.19% at ff_cold, the one corner where it stays under), and the logic fault early_done gives 4 failures on the counter bench. Every row of signoff/vfc.toml is met and the run ends `SIGNOFF PASS`. Its figures are of the extracted layout, whose extraction gives each driver's isolated p-well junction as 5.7 fF of plain capacitance where the kit's diode gives 24.7 fF. With that difference added on each sink in a debug deck, the full scale at ss_hot is 80.6 MHz. signoff/pending lists that gap with the misses of the corner crossings and the part of the plan not simulated yet (the well's settling after the supply rises).

signoff/behaviour.toml holds the converter to limits of the plan's own beyond the specification's rows, in the same CI run (`SIGNOFF PASS`):

| Row | Limit | Corners | Worst figure |
|---|---|---|---|
| forward bias into the load well, -40 C | at most 400 mV | ss_cold, ss at 1.98 V | 366 mV |
| forward bias into the load well, 125 C | at most 200 mV | ss_hot, ff_hot, ff at 1.98 V | 53 mV |
| current into the load well, running or clamped | at most 0.1 uA | the same five | under 0.001 uA |
| shortest fout pulse, en dropped at eight phases at full scale | at least 0.4 periods | ss_cold, ff_hot | 0.434 |
| shortest fout pulse, stalled core released with en low | at least 0.4 periods | ss_cold, ff_hot | 31.7 |
| fout and run at the end of that case | low | ss_cold, ff_hot | low |
| lowest rate from the top of the span to vdd | at least 99.5% of full scale | the five corners | 100% |
| steps of that sweep where fout stops | 0 | the five corners | 0 |
| highest rate of that sweep | at most 476 MHz, the counter's 2.1 ns | the five corners | 423.6 MHz (ff_cold) |
| start-up at vin_min, en raised 1 us after vdd rises from 0 in 10 ns | at most 200 ns | the five corners | 53.0 ns (ff_hot) |

signoff/core.toml checks the drawn core alone: DRC with the kit's KLayout deck and Magic's full rules, LVS with netgen, extraction of capacitance, the planted layout fault, and the full scale of the whole converter with the extracted core (83.2 MHz at ss_hot, the least of the five corners). The core measures 57.4 by 136.7 um (7846 um2) and is plotted in doc/layout.png.

doc/datasheet.rst has the transfer curves and the figures of each corner, doc/design_review.rst the reviews of the plan and of each change, and doc/failures/ the cause of each miss.

## Use

Two commands do all the set-up on a fresh machine and run the design:

| Command | What it does |
|---|---|
| `make sim` | builds the counter for co-simulation, runs the converter at typical and prints its transfer table (input against fout on both ranges) |
| `make test` | what CI runs: builds everything from source, runs the project's own tests, builds the drawn core, runs the swing bench at tt, ss_cold and ff_hot, runs `signoff run` whole on each configuration in signoff/, and prints signoff/pending |

`make blocks` runs the design benches of the shifter and pair (bench bias) and of the output stage (bench output) at every corner, and `make plots` redraws doc/transfer.png from the last whole signoff run, and installs gnuplot where it is missing. `make layout` draws vfc_core in Magic into build/layout/vfc_core.gds, which signoff/core.toml checks for DRC, LVS and extraction, and `make layout-plot` redraws doc/layout.png from it.

`make flow` runs the counter's stock OpenROAD flow and its timing into build/flow, as the flow bench does. `make crossings` runs the shortest bench of each block (bias, swing and output) at the crossings of the specification's ranges, outside CI, and writes the results table of "Corner crossings" in doc/. `make patches` checks that every planted fault in tests/faults/ still applies to the design, and `make check` runs it first.

The project needs `signoff`, the sign-off command of this machine, on PATH, and the SKY130 PDK under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that failed stands in signoff/pending. The set-up script installs tclsh, Icarus Verilog and ngspice from Debian where they are missing. The layout needs Magic and KLayout on PATH, which it does not install.

## Files

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit for each block, and the top level vfc |
| layout/ | the Magic script that draws vfc_core with the kit's device generators |
| rtl/ | vfc_counter, its d_cosim wrapper, and vfc_model, the real-number model of the converter |
| tb/ | the counter's self-checking bench and its reset test, in Icarus |
| flow/ | the script, configuration and constraints of the counter's stock OpenROAD flow |
| benches/ | plain ngspice decks, one for each measurement, the fixture they share, the model's own Icarus bench, and benches.toml, the cells and benches that every configuration of the converter includes |
| scripts/ | the waveform measurements that the benches print their figures with, the model bench, the wells bench, the Icarus runner of the logic benches, the jitter estimate, the judge of the crossing runs, the plot scripts and the set-up script |
| signoff/ | the sign-off configurations of the converter and of the drawn core, the copies of the locked limits, and the pending list |
| crossings/ | the configuration of the crossing corners, which CI does not run |
| tests/ | tests of the measurements and of the crossings judge, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet with its plots, the design review, the swing study, the corner crossings, the counter's flow, the plot of the drawn core and one note for each design failure |
