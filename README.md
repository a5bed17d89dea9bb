# baysteer

baysteer is a trimmed 8-bit current-steering DAC hard macro on IHP SG13G2. It sets the LED pulse current of a heart-rate patch, sinking code × 0.4 µA into IOUT with a full scale of 102.4 µA (256 LSB), from one 1.08 to 1.32 V rail over -20 to 85 °C. It is built from sg13_lv devices only. Leaf cells are xschem schematics, the levels above them are SPICE, and the decoder is synthesisable SystemVerilog. The source array (the 256 units, the bias generator's reference stack, cascode gate diode and VCAS capacitor, and a ring of dummies) is drawn in common centroid by a Magic Tcl script, and every testbench of the macro simulates it as extracted from that layout. The other blocks are simulated from their schematics with estimated wire loads. A Verilog-A model, whose parameters come from block runs at each corner, serves the records that are too long for transistors, and the decoder is routed on its own by the kit's OpenROAD flow. The baysteer datasheet (in doc/) gives the pins, operating conditions, results, trim procedure and main curves.

A V-to-I converter forces the external reference VREF (0.25 V) across an rppd resistor and mirrors the resulting 8 µA into a 5-bit trim mirror. The trimmed current I_T feeds the reference stack of a high-swing cascode bias generator, whose VBN and VCAS drive 256 unit sinks. A small amplifier (bias_amp) holds the stack's drain near the units' own drain potential and drives VBN, so that the stack stays an exact copy of a unit at every corner. Fifteen thermometer segments of 16 units carry CODE[7:4], groups of 8, 4, 2 and 1 units carry CODE[3:0], and one dump unit is always steered to IDUMP, so IOUT plus IDUMP is the full scale at every code. The switch drivers pull the switch gates up to VH (switch_bias), one switch V_GS above 0.4 V, so the on switch runs saturated and its group's drain sits near 0.4 V on either side, and the dump switches return to IDUMP through one cascode (dump_cascode) that holds them near IOUT's level. With IDUMP at 0.6 V or above, a group's drain therefore hardly moves when it changes sides, and every large code step settles within 300 ns. The cascode gate diode of the bias generator is sized for the moderate inversion where the units run, which keeps the unit's bottom device in saturation at the slow, cold corner where a square-law quarter-size diode does not.

```
VREF ─► opamp ─► vi_stage ─ VBP ─► trim_mirror ─ I_T ─► bias_amp ─ VBN ─┐
                  (rppd)    │       TRIM[4:0]   └ I_CAS ──────── VCAS ──┴► bias_gen and 256 unit_cell
                            └► switch_bias ─ VH                             (source_array) │ 20 group drains
CODE[7:0], CLK, RST_N ─► decoder (registered) ─ T[14:0], B[3:0] ─► sg13g2_buf_2 ─► 20 switch_cell ─► IOUT
                                                                                    └► dump_cascode ─► IDUMP
```

## Pins

| Pin | Type | Range | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | analog and logic supply |
| VSS | ground | 0 V | |
| VREF | analog input | 0.25 V, from up to 10 kΩ | reference voltage |
| IOUT | analog output | 0.3 to 1.0 V | sinks the code current |
| IDUMP | analog | 0.3 V to VDD | sinks the current of the units that are off, returned to VDD outside the macro |
| CLK | digital input | up to 3.3 MHz with IDUMP at 0.6 V or above | decoder clock, rising edge |
| RST_N | digital input | active low | asynchronous reset of the decoder to code 0 |
| CODE[7:0] | digital input | set up before CLK | DAC code |
| TRIM[4:0] | digital input | static | trim code, 16 is nominal |
| EN | digital input | asynchronous | high: operating; low: power-down, in which IOUT and IDUMP sink leakage alone and every bias current stops |
| RANGE | digital input | static while EN is high | low: 102.4 µA full scale (LED); high: 12.8 µA full scale (electrode stimulation), 50 nA a step |

The SPICE level `baysteer` (spice/baysteer.spice) takes the decoder's registered outputs T14 to T0 and B3 to B0 as its code pins, since the decoder is simulated from its RTL.

## Results

Every figure below comes from the whole run of `signoff run` on signoff/baysteer.toml and signoff/source_array.toml that `.ci/run` made on a clean clone on 2026-12-26 (commit 64a31c4, with the power-down and the electrode range in the macro), over the tt, slow and fast corners (ss at 1.08 V and -20 °C with the lowest rppd sheet resistance, ff at 1.32 V and 85 °C with the highest). The macro's figures are from the schematic with source_array extracted from its layout (capacitance only, see below). The array_dnl row is from source_array alone, extracted with resistance. The geometry rows are measured on the drawn GDS. The model rows compare the Verilog-A model with the macro on transistors, the logic rows come from the decoder's RTL in Icarus, and the flow rows from the decoder as routed by the kit's OpenROAD flow. The noise rows are estimates from .noise. The worst value and the corner where it falls are given. Mismatch rows use fixed seeds.

| Row | Limit | Worst | Where |
|---|---|---|---|
| trim_low, full scale at trim code 0 against code 16 | at most 80 % | 77.46 % | slow |
| trim_high, full scale at trim code 31 against code 16 | at least 120 % | 121.12 % | slow |
| trim_step, largest step between trim codes (2 samples) | at most 1.5 % | 1.455 % | fast, sample 1 |
| trimmed_full_scale, trimmed at 27 °C and 1.2 V, over 1.08 to 1.32 V and -20 to 85 °C | 97.28 to 107.52 µA | 99.23 to 103.11 µA | fast, 85 °C, 1.08 V (lowest) |
| dnl (2 samples a corner) | at most 0.6 LSB | 0.159 LSB | slow, sample 2 |
| inl (2 samples a corner) | at most 1 LSB | 0.262 LSB | slow, sample 2 |
| linearity_yield (30 samples) | at least 28 of 30 | 30 of 30 | slow |
| dnl_stretch (30 samples, stretch) | at most 0.35 LSB | 0.243 LSB | slow, sample 9 |
| compliance, fall of full scale from IOUT = 1.0 V to 0.3 V | at most 1 % | 0.25 % | fast |
| settling, code 127 to 128 to within 0.5 LSB | at most 300 ns | 10.3 ns | slow |
| phase_margin of the V-to-I loop | at least 55° | 66.1° | fast |
| startup, after a 1 µs and a 1 ms supply ramp | at most 100 µs | 17.5 µs | slow, 1 µs ramp |
| supply_current, VDD pin alone | at most 80 µA | 42.0 µA | tt |
| function_typical, full scale through the decoder at trim code 16 | 99.33 to 105.47 µA | 102.16 µA | tt |
| function, largest error over the clocked sequence | at most 1 LSB | 0.120 LSB | slow |
| model_agreement, model full scale against the transistors, worst of the cases away from the fit point | at most 1 % | 0.329 % | fast |
| logic_bench, decoder outputs that differ from the reference model | 0 | 0 | RTL |
| logic_vectors, decoder cycles compared | at least 256 | 2,514 | RTL |
| logic_reset, unknown decoder outputs after reset | 0 | 0 | RTL |
| flow_violations, routing, antenna and electrical violations of the routed decoder | 0 | 0 | routed decoder |
| flow_slack_slow, worst setup or hold slack with a 5 % derate | at least 0 | 0.336 ns (hold) | slow Liberty, 1.08 V and 125 °C |
| flow_slack_fast, the same | at least 0 | 0.112 ns (hold) | fast Liberty, 1.32 V and -40 °C |
| array_dnl, source_array alone, drains at 0.28 V (2 samples) | at most 0.6 LSB | 0.124 LSB | tt, sample 2 |

The project adds rows of its own, which are not in the locked limits:

| Row | Limit | Worst | Where |
|---|---|---|---|
| steps, 0 to 255, 255 to 0, 192 to 254 and 254 to 192, each to within 0.5 LSB at the IOUT pin | at most 300 ns | 285.8 ns | slow, IDUMP at VDD |
| bias_loop_phase_margin, bias_amp's loop broken at VBN | at least 55° | 57.5° | slow |
| noise_density, IOUT noise at 1 kHz and code 255 (.noise estimate) | at most 0.4 nA/√Hz | 0.130 nA/√Hz | slow |
| noise_low_frequency, IOUT rms noise from 0.1 to 10 Hz at code 255 (.noise estimate) | at most 10 nA | 8.33 nA | slow |
| trim_high_low_supply, trim_high at ff, 85 °C and 1.08 V | at least 120 % | 121.45 % | fast at 1.08 V |
| compliance_hot, compliance at ss, 85 °C and 1.08 V | at most 1 % | 0.33 % | slow at 85 °C |
| startup_peak, peak of IOUT above its final value after the ramp | at most 10 % | 9.68 % | slow, 1 µs ramp |
| tie_distance, farthest N+ point from a substrate tie (LU.b, point by point) | at most 20 µm | 8.85 µm | drawn GDS |
| lu_b, N+ areas farther than 20 µm from a tie | 0 | 0 | drawn GDS |
| wide_space, spaces beside wide metal (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) | 0 | 0 | drawn GDS |
| source_drop, worst VSS difference between a unit's source and the reference's at full scale | at most 0.1 mV | 0.047 mV | drawn GDS, largest sheet and via resistances at 85 °C |
| source_drop_units and source_drop_reference, units and reference fingers that the drop figure found | exactly 256 and 16 | 256 and 16 | drawn GDS |
| model_dnl, largest DNL of the model over every code, without mismatch | at most 0.6 LSB | 0.012 LSB | fast |

source_array passes the kit's DRC with no error and matches its netlist in LVS, and its area is 49,937 µm² against the 0.05 mm² budget. Its layout, floor plan and extracted capacitances are described in Source array layout, and the own geometry checks in Own layout checks of the source array (both in doc/). The reference stack's drains leave the array on a port of their own, STACK_DRAIN, so that bias_amp can hold them while it drives VBN. The locked array_dnl row runs at the typical corner, as signoff runs a mismatch row without its own corners. In that bench the stack is diode-connected, because the array's configuration holds only drawn cells and bias_amp is not drawn yet. The groups' ratios to one another, which make DNL, do not depend on how VBN is driven.

The macro simulates source_array extracted with capacitance only. With resistance, one trim run at tt took over 12 minutes instead of 24 s. The VSS resistance is covered by array_dnl on the resistive extraction and by the source_drop figure.

The array's run ends in SIGNOFF PASS. The macro's run ends in SIGNOFF OPEN: every row of the locked limits is met at every corner it names, and the two project rows that miss, wake_long_gap and wake_peak, stand in signoff/pending with their figures after three recorded attempts. The five planted faults are caught. The square-law quarter-size cascode gate diode, planted in the schematic and in the layout alike, fails the compliance row (1.51 % at fast). The missing tie rows of one unit row fail the tie_distance row (26.85 µm). A binary cell of the array dealt to the wrong group (B0 with two units and B1 with one, in the netlist and the drawn map alike) fails the model_dnl row (2.0 LSB), while the full scale and model_agreement stay where they were. A thermometer boundary off by one in the decoder fails logic_bench (2,360 failures). A range divider with one branch too few, dividing by 7, fails electrode_ratio (13.8 % at slow). The geometry rows sit in signoff/baysteer.toml rather than in the array's own configuration, because signoff takes no figure from a command bench of kind analog that never reads the netlist. That is listed in signoff/pending as a tool item, beside a second one: signoff labels the macro's figures as schematic in its values table and in its stretch-row note, while the run folders show that source_array was simulated as extracted.

With IDUMP at 0.6 V or above the large steps settle because a group's drain hardly moves when it changes sides. The switch drivers pull the gates up to VH, so the on switch runs saturated on either side, and the dump switches return through dump_cascode, which holds them near IOUT's level. The slowest step is 0 to 255 at the slow corner, 285.8 ns with IDUMP at VDD and 245.9 ns with IDUMP at 0.6 V, where 192 to 254 takes 223.9 and 217.0 ns, 254 to 192 143.9 and 124.1 ns and 255 to 0 about 20 ns. At tt every step settles within 34.0 ns and at fast within 33.2 ns. Before the switch cells' power-down foot, which sits in series with the steering pair, and before the steps bench's coarser time grid, the slowest step at slow was 257.5 ns (signoff sim); the grid alone moved the tt figure by 0.03 ns, so most of the rise is the foot's. The steps are judged at the IOUT pin against the operating point at each final code, with 0.5 LSB taken as full scale / 512. After a step to code 0 the next stage's diode itself discharges its 2 pF in weak inversion and is still 0.6 LSB high 300 ns later, whatever the macro does, so the bench prints the diode's times beside the pin's without judging them.

The model is fitted at trim codes 0, 16 and 31 and between IOUT of 1.0 and 0.6 V, and compared with the macro on transistors at trim codes 7 and 26, at codes 64, 128 and 192 and with IOUT at 0.3 V, in runs that set no parameter. The worst case is IOUT at 0.3 V at every corner, where the model's linear output conductance misses the array's steeper fall. A slip in the V-to-I converter or the trim mirror moves the block runs and the macro together, and the function_typical row (full scale at trim code 16 within 3 % of 102.4 µA) catches it. The model, its parameters and its block runs are described in Behavioural model, and the decoder's testbench and flow in Decoder verification and place and route (both in doc/).

The noise bench runs .noise on the macro at code 255 into the next stage's diode, with the sparse solver because KLU gives wrong .noise results, and prints the share of the rppd resistors in the output noise (about 0.6 to 0.9 % at 1 kHz and 0.12 % from 0.1 to 10 Hz), which shows that the kit's resistors make noise in the analysis. The op-amp's input pair and NMOS load were enlarged for flicker noise (Design failures of the reference side).

The margin bench reads operating points of devices by their schematic names, which the extracted array renumbers, so it runs with `--schematic` and outside `signoff run`, because no row reads it. `signoff sim signoff/baysteer.toml margin --corner tt,slow,fast --schematic` on 2026-12-26 gave the stack cascode 172, 252 and 81 mV above its V_DSsat at trim code 16, the stack bottom within 5 mV of the probed unit's V_DS, and the unit bottom device 31, 34 and 30 mV above its V_DSsat with IOUT at 0.3 V. The unit cascode is then 14 mV above its V_DSsat at tt and 44 mV at slow, and 27 mV under it at fast, where the fall of full scale still stays at 0.24 %.

## Modes

EN low powers the macro down between LED pulses: every bias branch is cut in its drain path, the start-up pull-ups are cut, both switches of every group are off above a foot that opens their common source, and VBP, VCAS and VBN are left on their own gate capacitance, while the decoder and its buffers stay powered. RANGE high divides every unit current by 8 (12.8 µA full scale, 50 nA a step) through a range divider of 8 equal PMOS branches between the trim mirror and the array, so the trim code chosen in the LED range serves both ranges. The blocks, the figures and the runs behind them are given in the datasheet's sections Power-down and wake and Electrode range. In short, from the same CI run as Results (schematic, source_array extracted with capacitance only):

| Row | Limit | Worst | Where |
|---|---|---|---|
| powerdown_idd, VDD pin with EN low (tt, every corner) | 50 nA, 1 µA | 20.4 nA, 901 nA | tt, fast |
| powerdown_iout, IOUT plus IDUMP with EN low (tt, every corner) | 1 nA, 200 nA | 0.353 nA, 22.1 nA | tt, fast |
| wake, after 20 µs of power-down, both ranges | at most 10 µs | 6.14 µs | fast, RANGE high |
| wake_long_gap, after 40 ms at 85 °C, both ranges | at most 10 µs | 14.54 µs (not met) | tt, RANGE low |
| wake_peak, after 20 µs, both ranges | at most 10 % | 275.7 % (not met) | slow, RANGE high |
| wake_peak_long_gap, after 40 ms at 85 °C, both ranges | at most 10 % | 6.06 % | slow, RANGE low |
| wake_off, both ranges | at most 1 µs | 0.028 µs | slow, RANGE high |
| electrode_ratio, full scales against 1/8 | at most 1 % | 0.338 % | tt |
| trimmed_full_scale_electrode | 12.16 to 13.44 µA | 12.32 to 12.87 µA | fast, 85 °C, 1.08 V (lowest) |
| dnl_electrode, inl_electrode (2 samples) | 0.6 LSB, 1 LSB | 0.222 LSB, 0.378 LSB | slow, sample 2 |
| linearity_yield_electrode (30 samples) | at least 28 of 30 | 30 of 30 | slow |
| compliance_electrode | at most 1 % | 0.368 % | fast |
| electrode_steps, into the Randles load | at most 1 µs | 0.974 µs with IDUMP at 0.6 V | fast |
| bias_loop_phase_margin_electrode | at least 55° | 59.5° | slow |
| supply_current_electrode | at most 80 µA | 42.5 µA | tt |

The held nodes cannot keep their charge through the 40 ms between pulses at 25 pulses a second, because the kit's thin-oxide gates leak by tunnelling, so the long gap's wake is a full restart of the bias. The attempts made on it are in Design failures of the power-down and wake (doc/). The planted fault range_divide_by_seven (one branch of the range divider too few) fails electrode_ratio. The model has both pins, with the range ratio (fitted over the trim gain) and the wake and off times measured at each corner.

## Use

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows listed in signoff/pending, which CI prints.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make function` | builds the netlists, the stimuli and the decoder for d_cosim, then runs the function bench at the typical corner, which prints IOUT for each code of the clocked sequence |
| `bash .ci/run` | installs what CI uses, builds everything from source, runs the Python tests and then `signoff run` on each configuration in signoff/, and prints signoff/pending (its test command is `make test`) |

`.ci/run` on a clean clone beside shared/ with an empty HOME took 3739 s (62.3 minutes) of wall time on 8 cores on 2026-12-26 (commit 64a31c4, the run behind Results), against an aim of 30 minutes, which it misses. The machine was otherwise idle, except for three other simulations in its last 10 minutes, when only the fault runs' single thread was left. The macro's spec check took 2452 s and its five faults 1246 s after it. The spec check's 175 runs add up to 311 minutes of run time, so on 8 cores it cannot take much less than 39 minutes. Most of the fault time is binary_unit_swap, whose model_dnl row runs the whole model bench again, with its fifteen operating points of the macro, at the three corners one after the other, since signoff runs a fault's rows with one job. After that run model_dnl got a bench of its own, model_linearity, which leaves out the macro's operating points, and the same fault then took 364 s instead of 1242 s in a run of the faults alone (`signoff run signoff/baysteer.toml --only faults`, stopped once the five faults had ended). `.ci/run` on a clean clone of commit 29dc3c4, with that bench and the same figures, then took 2939 s (49.0 minutes): 2418 s for the spec check and 480 s for the faults. The run time of every bench is in Records kept outside CI (doc/), under CI run times. The run on f5490a6, before the power-down and the electrode range, took 1565 s, and the run on 3bc9f87, before bias_amp, 877 s. It has not been run on 2 cores.

Records that are too long for CI are make targets: `make times` (CPU, wall and longest-run time of every bench at each corner on 8 and 2 cores, under Records kept outside CI), `make trim-samples` (the trim bench on 30 mismatch samples), `make crossings` (the short block benches at the crossings of the supply, temperature, process and resistor ranges that the three corners leave out), `make model-records` (every code, 300 mismatch samples and the production trim over 1,000 parts, on the Verilog-A model), `make plots` (the datasheet's curves, which installs matplotlib with pip), `make logic-routed` (the decoder's testbench on its routed netlist, without cell delays), and `make layout-png` (the picture of the drawn array in doc/, drawn with KLayout's Python module in $PYTHON_EXE).

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: opamp, vi_stage, trim_mirror, range_divider, bias_gen, bias_amp, unit_cell, switch_cell, switch_bias, dump_cascode |
| spice/ | vtoi.spice, source_array.spice (typed out by scripts/gen_source_array.py) and baysteer.spice |
| layout/ | the Magic script that draws source_array and the map of drawn positions that it reads |
| rtl/ | the decoder |
| flow/ | the decoder's configuration, constraints and timing report for the kit's OpenROAD flow, and the script that runs them |
| model/ | the Verilog-A model for OpenVAF |
| benches/ | ngspice decks, their fixtures, the d_cosim wrapper, the decoder's testbench, and the trimmed and model command benches |
| baysteer/ | the production trim procedure, the linearity and start-up measurements, the layout rule and source-drop scripts, and the model records |
| scripts/ | generators of the source array and its map, of the bench stimuli, of the decoder's kit-cell netlist for the power-down bench and of the layout picture, and the bench timer |
| signoff/ | the configurations of the macro and of the drawn array, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | design review, design failures, records and the array layout |
