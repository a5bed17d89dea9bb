# baysteer datasheet

## Function

baysteer is a trimmed 8-bit current-steering DAC hard macro on IHP SG13G2, built from sg13_lv devices only. It sinks CODE × 0.4 µA into IOUT from the next stage's PMOS diode input, from one 1.08 to 1.32 V rail over -20 to 85 °C. The full scale is defined as 256 LSB (102.4 µA), so code 255 sinks 102.0 µA. The full scale is set once on the tester with the 5-bit trim code and then holds over supply and temperature.

A V-to-I converter forces the external reference VREF (0.25 V) across an rppd resistor, and the resulting current of about 8 µA is copied into a 5-bit trim mirror. The trimmed current I_T (6.4 µA at trim code 16) feeds the reference stack of a high-swing cascode bias generator, whose gate voltages VBN and VCAS drive 256 unit sinks of 0.4 µA each. A small amplifier (bias_amp) holds the stack's drain at a set point near the units' own drain potential and drives VBN, so the stack stays a copy of a unit at every corner and trim code. Fifteen thermometer segments of 16 units carry CODE[7:4], and binary groups of 8, 4, 2 and 1 units carry CODE[3:0]. One further unit is steered to IDUMP at all times, so the array sinks 256 units at every code and IOUT plus IDUMP is the full scale.

The cascode gate diode of the bias generator is sized for the moderate inversion in which the units run (inversion coefficient about 0.7). This keeps the bottom device of every unit in saturation at IOUT = 0.3 V at the slow, cold corner, where a square-law quarter-size diode leaves it about 95 mV below its V_DSsat.

```
VREF ─► opamp ─► vi_stage ─ VBP ─► trim_mirror ─ I_T ─► bias_amp ─ VBN ─┐
                  (rppd)    │       TRIM[4:0]   └ I_CAS ──────── VCAS ──┴► bias_gen and 256 unit_cell
                            └► switch_bias ─ VH                             (source_array) │ 20 group drains
CODE[7:0], CLK, RST_N ─► decoder (registered) ─ T[14:0], B[3:0] ─► sg13g2_buf_2 ─► 20 switch_cell ─► IOUT
                                                                                    └► dump_cascode ─► IDUMP
```

The decoder registers all 19 lines on the rising edge of CLK, so every line of a new code changes on the same edge. Each switch cell steers its group's drain to IOUT or IDUMP, and its driver crosses the two gates above mid-rail so that both switches are never off together. The drivers pull the gates up to VH rather than to VDD. VH is one switch V_GS above 0.4 V (a fixed multiple of VREF through the ratio of two rppd resistors), so the on switch runs saturated and holds its group's drain near 0.4 V whether it steers to IOUT or to IDUMP. The dump switches return to IDUMP through one shared cascode (dump_cascode, gate on VDD), which, with IDUMP returned to VDD, holds them near 0.67 V at full-scale dump current, close to IOUT's level with the next stage's diode, so the switch's own drain-induced shift is nearly the same on both sides. With IDUMP at 0.6 V or above a group's drain then hardly moves when the group changes sides, which keeps the kicks on VCAS and VBN small after a large code step.

## Pins

| Pin | Type | Range | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | analog and logic supply |
| VSS | ground | 0 V | ground, and the return of the full scale |
| VREF | analog input | 0.25 V, source resistance up to 10 kΩ | reference voltage |
| IOUT | analog output | 0.3 to 1.0 V | sinks CODE × 0.4 µA |
| IDUMP | analog | 0.3 V to VDD | sinks (256 − CODE) × 0.4 µA, best returned to VDD |
| CLK | digital input | up to 3.3 MHz with IDUMP at 0.6 V or above | decoder clock, rising edge |
| RST_N | digital input | active low | asynchronous reset of the decoder to code 0 |
| CODE[7:0] | digital input | set up before the rising edge of CLK | DAC code |
| TRIM[4:0] | digital input | static | trim code, 16 is nominal |
| EN | digital input | asynchronous | high: operating; low: power-down, in which IOUT and IDUMP sink leakage alone and every bias current stops |
| RANGE | digital input | static while EN is high | low: full scale 102.4 µA, 0.4 µA a step (LED); high: full scale 12.8 µA, 50 nA a step (electrode stimulation) |

IDUMP sinks current and must be fed from a node between 0.3 V and VDD outside the macro (the testbenches use a VDD-level source of its own), so the VDD pin carries no part of the full scale. It is best returned to VDD. The dump cascode then holds the dump switches near IOUT's level by itself, and the dump current falls by only 0.26 % as IDUMP goes from 1.2 V down to 0.3 V (code 0, tt, a DC sweep run by hand on the compliance bench's netlist on 2026-12-26). A return at 0.6 V settles large steps at least as fast, and a return at 0.3 V fails to settle them within 300 ns. The SPICE level of the macro (cell `baysteer`) has the registered decoder outputs T14 to T0 and B3 to B0 as its code pins, because the decoder is simulated from its SystemVerilog.

## Operating conditions

| Quantity | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | °C |
| VREF | | 0.25 | | V |
| VREF source resistance | | | 10 | kΩ |
| IOUT voltage | 0.3 | | 1.0 | V |
| IDUMP voltage | 0.3 | | VDD | V |
| Code update rate, with IDUMP at 0.6 V or above | | | 3.3 | MHz |

The figures of this datasheet were simulated at the corners below, which combine process, supply, temperature and rppd sheet resistance.

| Corner | Process | VDD | Temperature | rppd sheet resistance |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 °C | typical |
| slow | ss | 1.08 V | -20 °C | lowest (highest untrimmed current) |
| fast | ff | 1.32 V | 85 °C | highest |

The testbenches load IOUT with a sg13_lv_pmos diode (w = 20 µm, l = 0.5 µm, ng = 4) from its own VDD-level source and 2 pF, drive VREF through 10 kΩ and the trim pins through 1 kΩ, and feed IDUMP from its own VDD-level source. The highest code rate follows from the slowest of the large steps (0 to 255, 255 to 0, 192 to 254 and 254 to 192, in the steps bench), which settle to 0.5 LSB within 300 ns at every corner with IDUMP at VDD and at 0.6 V. A new code can therefore be loaded every 300 ns (3.3 MHz). With IDUMP at 0.3 V the large steps fail to settle within 300 ns. The function bench loads a new code every 500 ns.

## Electrical characteristics

The figures below are those of the README's Results. They come from the whole `signoff run` of signoff/baysteer.toml and signoff/source_array.toml that `.ci/run` made on a clean clone on 2026-12-26 (commit 64a31c4, with the power-down and the electrode range in the macro) at the tt, slow and fast corners. In the macro's rows, source_array is extracted from its layout with capacitance only and the other blocks are schematics with estimated wire loads. The worst value over the corners is given with the corner where it falls, and mismatch rows use fixed seeds.

| Parameter | Limit | Worst | Where | From |
|---|---|---|---|---|
| Full scale at trim code 0, against code 16 | at most 80 % | 77.46 % | slow | schematic, array extracted (C) |
| Full scale at trim code 31, against code 16 | at least 120 % | 121.12 % | slow | schematic, array extracted (C) |
| Same at ff, 85 °C and 1.08 V | at least 120 % | 121.45 % | fast at 1.08 V | schematic, array extracted (C) |
| Largest trim step (2 samples) | at most 1.5 % | 1.455 % | fast, sample 1 | schematic, array extracted (C) |
| Trimmed full scale over 1.08 to 1.32 V and -20 to 85 °C, trimmed at 27 °C and 1.2 V | 97.28 to 107.52 µA | 99.23 to 103.11 µA | fast, 85 °C, 1.08 V (lowest) | schematic, array extracted (C) |
| DNL, endpoint fit (2 samples a corner) | at most 0.6 LSB | 0.159 LSB | slow, sample 2 | schematic, array extracted (C) |
| INL, endpoint fit (2 samples a corner) | at most 1 LSB | 0.262 LSB | slow, sample 2 | schematic, array extracted (C) |
| Linearity yield (30 samples) | at least 28 of 30 | 30 of 30 | slow | schematic, array extracted (C) |
| DNL over 30 samples (stretch) | at most 0.35 LSB | 0.243 LSB | slow, sample 9 | schematic, array extracted (C) |
| DNL of source_array alone, drains at 0.28 V (2 samples) | at most 0.6 LSB | 0.124 LSB | tt, sample 2 | source_array alone, extracted with resistance |
| Fall of full scale from IOUT = 1.0 V to 0.3 V | at most 1 % | 0.25 % | fast | schematic, array extracted (C) |
| Same at ss, 85 °C and 1.08 V | at most 1 % | 0.33 % | slow at 85 °C | schematic, array extracted (C) |
| Settling of code 127 to 128 to within 0.5 LSB | at most 300 ns | 10.3 ns | slow | schematic, array extracted (C) |
| Settling of 0 to 255, 255 to 0, 192 to 254 and 254 to 192 to within 0.5 LSB, at the IOUT pin | at most 300 ns | 285.8 ns | slow, IDUMP at VDD | schematic, array extracted (C) |
| Phase margin of the V-to-I loop | at least 55° | 66.1° | fast | schematic, array extracted (C) |
| Phase margin of bias_amp's loop | at least 55° | 57.5° | slow | schematic, array extracted (C) |
| Start-up after a 1 µs and a 1 ms supply ramp | at most 100 µs | 17.5 µs | slow, 1 µs ramp | schematic, array extracted (C) |
| Peak of IOUT above its final value after the ramp | at most 10 % | 9.68 % | slow, 1 µs ramp | schematic, array extracted (C) |
| Supply current, VDD pin alone | at most 80 µA | 42.0 µA | tt | schematic, array extracted (C) |
| Full scale through the decoder at trim code 16 | 99.33 to 105.47 µA | 102.16 µA | tt | schematic, array extracted (C) |
| Largest error over the clocked code sequence | at most 1 LSB | 0.120 LSB | slow | schematic, array extracted (C) |
| IOUT noise density at 1 kHz, code 255 | at most 0.4 nA/√Hz | 0.130 nA/√Hz | slow | .noise estimate, schematic, array extracted (C) |
| IOUT rms noise from 0.1 to 10 Hz, code 255 | at most 10 nA | 8.33 nA | slow | .noise estimate, schematic, array extracted (C) |

The limits of the rows at 1.08 V and at 85 °C, of the peak, of the large steps, of bias_amp's loop and of the noise are the project's own, and the stretch row gates nothing. The supply current excludes the full scale, which IOUT and IDUMP carry, and was taken with a 1 MHz clock toggling the code between 127 and 128.

At 85 °C the unit cascode runs below saturation with IOUT at 0.3 V. At the fast corner its V_DS lies 27 mV under its V_DSsat at trim code 16 (margin bench, schematic, 2026-12-26), while the fall of full scale stays at 0.25 % (CI run). The unit bottom device keeps 30 to 34 mV above its V_DSsat at the three corners, and the reference stack's cascode at least 81 mV (fast).

## Noise

The output noise is set mostly by the V-to-I converter, whose op-amp input pair and NMOS load pass their flicker noise to every unit through R_SET, and by the array. At code 255 into the next stage's diode, .noise gives the figures below (the noise bench of the CI run on commit 64a31c4, schematic with source_array extracted). They are estimates, since ngspice has no periodic noise analysis and the decoder is static here.

| Corner | Density at 1 kHz | rms from 0.1 to 10 Hz | rppd share at 1 kHz | rppd share from 0.1 to 10 Hz |
|---|---|---|---|---|
| tt | 0.121 nA/√Hz | 7.68 nA | 0.74 % | 0.12 % |
| slow | 0.130 nA/√Hz | 8.33 nA | 0.63 % | 0.12 % |
| fast | 0.114 nA/√Hz | 7.14 nA | 0.88 % | 0.11 % |

The rppd resistors (R_SET, the op-amp's nulling resistor, bias_amp's sense resistor and the switch drive's level resistor) are named one by one in the bench, and their share shows that the kit's resistor model makes thermal and flicker noise in the analysis. The bench runs with the sparse solver, because KLU gives wrong .noise results.

## Trim

Full scale is linear in the trim code. The trim mirror has a fixed group of 55 units, switched groups of 1 and 2 units for TRIM0 and TRIM1, and seven segments of 4 units that TRIM[4:2] switch as a thermometer code (segment k is on while TRIM[4:2] exceeds k), so the full scale at code k is (55 + k) / 71 of that at code 16. One step is 1.41 % of the code-16 full scale, and the codes span 77.5 % to 121.1 %. The thermometer-coded top bits put 7 units across the worst carry (3 to 4) in place of the 31 of a binary carry from 15 to 16, which keeps mismatch out of the largest step. With the reference stack regulated by bias_amp, the full scale follows the trim mirror at every corner, 85 °C included.

The production procedure takes one measurement at 27 °C and VDD = 1.2 V:

1. Set TRIM[4:0] to 16, load code 255 and hold IOUT at 0.6 V.
2. Measure the current into IOUT and multiply it by 256/255 to get the full scale.
3. Pass the full scale, with its unit, to the trim procedure:

   ```
   python3 -m baysteer.trim 98.7uA
   ```

   It prints the trim code whose predicted full scale lies nearest 102.4 µA (19 in this example), and exits with status 1 and a message when the input is not a positive current with a unit or needs a code outside 0 to 31.
4. Set TRIM[4:0] to the printed code.

The procedure accepts full scales from about 84.1 to 133.4 µA at code 16. Before trim, the full scale at code 16 is 102.4 µA at tt, 114.4 µA at slow and 91.9 µA at fast (trim bench, 2026-12-26). A test program can call `baysteer.trim.trim_code(amperes)` instead, which raises `TrimError` in the same cases. The trimmed bench (benches/trimmed.py) runs the same procedure at every corner. It measures the full scale at 27 °C and 1.2 V, picks the code with the script, and measures again at the row's supply and temperature, which gave the trimmed full scale in the table above.

## Start-up and reset

The V-to-I converter is self-biased and has its own start-up circuit. A weak PMOS pull-up holds a node high while the loop is dead, which turns on a kick device that lifts the follower gate. Once the gate is up, a sense device pulls that node down and the kick device turns off, leaving 0.10 to 0.18 µA drawn by the pull-up. The trim mirror holds the reference stack's drain low until VCAS is near its working value, so bias_amp keeps VBN low, and releases it at one half to two thirds of that value. bias_amp's set point has its own diode, which keeps the amplifier's tail alive while the stack's drain runs up after the release. Without the hold, VBN charges faster than VCAS and IOUT overshoots to nearly twice its final value after a fast ramp.

After a 1 µs supply ramp, IOUT is within 1 % of its final value 17.5 µs after the end of the ramp at the slow corner (the worst), and its peak lies 9.68 % above the final value. After a 1 ms ramp it is settled before the ramp ends. No power-on reset is built in. The start-up bench ties the 19 decoder lines to VDD through 1 kΩ, so code 255 is loaded throughout the ramp, and takes the final value from an operating point of the same circuit at the full supply. The decoder itself is left out of that bench (its co-simulation loses its inputs after an operating point), so its flip-flops at low supply are not modelled. RST_N should therefore be held low until VDD is within its range, and the first code loaded after that.

RST_N clears every decoder output asynchronously, which steers every group to IDUMP, so IOUT sinks only leakage (0.3 pA at the slow corner in the linearity bench) while IDUMP carries the full scale. The reference and the bias generator are not reset and stay at their operating point. After RST_N is released, the next rising edge of CLK loads CODE[7:0].

## Power-down and wake

EN low powers the macro down between LED pulses. Every bias branch on VBP is cut by a switch in its drain path, the start-up pull-ups of the V-to-I converter and of the trim mirror's hold are cut, both switches of every switch cell are pulled off and their common source is opened from the group drain by a foot device, and the V-to-I diode, the cascode gate diode and bias_amp's output are opened, so that VBP, VCAS and VBN keep their charge on their own gates. The decoder and its 19 buffers stay powered and keep the code. After EN rises, bias_amp's output closes about 1 µs later, once the group drains and VCAS are back, which keeps VBN from running past its value. A pull-down on VBP and a boost into VCAS, each ended by its own sense, rebuild those nodes when they have lost their charge.

The kit's thin-oxide gates leak by tunnelling (about 1 pA/µm² at 0.35 V), so the held nodes keep their charge for tens of microseconds but not for the 40 ms between pulses at 25 pulses a second. After a short power-down the wake is a few microseconds; after the longest gap it is a full restart of the bias, which takes longer than the 10 µs aimed at in the LED range.

| Parameter | Corners | Limit | Worst | Where |
|---|---|---|---|---|
| VDD pin current with EN low, code 255 | tt | at most 50 nA | 20.4 nA | tt |
| Same | every corner | at most 1 µA | 901 nA | fast |
| IOUT plus IDUMP with EN low, code 255 | tt | at most 1 nA | 0.353 nA | tt |
| Same | every corner | at most 200 nA | 22.1 nA | fast |
| Wake after 20 µs of power-down, LED range | every corner | at most 10 µs (aim 5 µs) | 5.42 µs | fast |
| Same, electrode range | every corner | at most 10 µs (aim 5 µs) | 6.14 µs | fast |
| Wake after 40 ms at 85 °C, LED range | every corner | at most 10 µs | 14.54 µs, not met | tt |
| Same, electrode range | every corner | at most 10 µs | 9.06 µs | slow |
| Peak above the final value after 20 µs, LED range | every corner | at most 10 % | 5.93 % | slow |
| Same, electrode range | every corner | at most 10 % | 275.7 %, not met | slow |
| Peak after 40 ms at 85 °C, LED range | every corner | at most 10 % | 6.06 % | slow |
| Same, electrode range | every corner | at most 10 % | 5.44 % | fast |
| Off time, LED range | every corner | at most 1 µs | 0.010 µs | slow |
| Same, electrode range | every corner | at most 1 µs | 0.028 µs | slow |

These figures come from the `signoff run` of the CI run on a clean clone on 2026-12-26 (commit 64a31c4), on the schematic with source_array extracted (capacitance only). The wake times with the aim of 5 µs are 4.42, 3.68 and 5.42 µs at tt, slow and fast in the LED range, and 5.08, 4.25 and 6.14 µs in the electrode range. The rows that are not met are listed in signoff/pending.

The power-down currents are read from a transient with EN low at code 255 once the nodes have settled, with the decoder as the kit cells of its Yosys netlist (typed out by scripts/gen_decoder_spice.py), powered from VDD with the macro. Most of the VDD pin's current at the fast corner is the decoder's and the buffers' leakage. The wake time runs from EN rising until IOUT at code 255 stays within 1 % of its value with EN high, the off time from EN falling until IOUT is below 1 % of the full scale of the range in use. With RANGE high the pin current after a wake from a short power-down spikes in its first 0.5 µs, while the group drains charge from ground, which the peak figure counts. EN should rise at least the wake time before the first code of a pulse is needed.

![Wake of IOUT](wake.png)

IOUT at code 255 after 20 µs of power-down at tt, in both ranges at 27 °C and at 85 °C, as a share of its value with EN high (`signoff sim` on 2026-12-26, on the circuit of the CI run, commit 64a31c4). With RANGE high the pin current spikes above the plot's top in the first 0.5 µs, which is the wake_peak figure.

## Electrode range

RANGE high divides every unit current by 8 for electrode-impedance stimulation: a full scale of 12.8 µA in steps of 50 nA. A range divider between the trim mirror and the array splits I_T into 8 equal PMOS branches, of which one reaches the reference stack and seven return to a diode that sits at the stack drain's set point, and keeps 3 of 8 equal branches of I_CAS, which keeps the unit bottom devices' V_DS as in the LED range. In the LED range a bypass (an NMOS and a PMOS in parallel) passes I_T and I_CAS whole. The trim code chosen in the LED range serves both ranges, because the divider follows the trim mirror. bias_amp's sense path is 4 times longer with RANGE high, so that the current its offset drives through it takes a like share of the stack's current in both ranges. With RANGE high bias_amp also switches in a second tail and a second load of the same density, which doubles its loop's speed without moving its offset. A large step with IDUMP at 0.6 V, below IOUT, kicks VBN through the drain wiring, because the switches hold a group's drain about 25 mV lower on the dump side, and the faster loop takes that kick out within the step time. With IDUMP at 0.3 V the steps into the electrode load fail the 1 µs row at the fast corner. The electrode load in the testbenches is a Randles cell, 1 kΩ in series with 10 kΩ in parallel with 10 nF, returned to 1.0 V.

| Parameter | Limit | Worst | Where |
|---|---|---|---|
| Ratio of the full scales against 1/8, code 255, trim code 16 | at most 1 % | 0.338 % | tt |
| Full scale with the trim code chosen in the LED range, over 1.08 to 1.32 V and -20 to 85 °C | 12.16 to 13.44 µA | 12.32 µA (lowest; highest 12.87 µA) | fast, 85 °C, 1.08 V |
| DNL, endpoint fit (2 samples a corner) | at most 0.6 LSB | 0.222 LSB | slow, sample 2 |
| INL, endpoint fit (2 samples a corner) | at most 1 LSB | 0.378 LSB | slow, sample 2 |
| Linearity yield (30 samples) | at least 28 of 30 | 30 of 30 (DNL at most 0.354 LSB, INL at most 0.448 LSB) | slow |
| Fall of full scale from IOUT = 1.0 V to 0.3 V | at most 1 % | 0.368 % | fast |
| Steps 0 to 255, 255 to 0, 192 to 254 and 254 to 192 into the electrode load, to 0.5 LSB at the IOUT pin | at most 1 µs | 0.974 µs with IDUMP at 0.6 V (0.680 µs at tt) | fast |
| Phase margin of bias_amp's loop | at least 55° | 59.5° | slow |
| Supply current, VDD pin alone | at most 80 µA | 42.5 µA | tt |
| IOUT noise density at 1 kHz, code 255 (record) | | 0.033 nA/√Hz | tt |
| IOUT rms noise from 0.1 to 10 Hz, code 255 (record) | | 2.07 nA | tt |

The figures come from the `signoff run` of the same CI run (commit 64a31c4), on the schematic with source_array extracted (capacitance only). The two noise records come from the noise bench of that run at tt. The rows that are not met are listed in signoff/pending.

![DNL and INL with RANGE high](dnl_inl_electrode.png)

DNL and INL with RANGE high at the slow corner, for the two fixed-seed samples of the dnl_electrode and inl_electrode rows (`signoff sim` on 2026-12-26, on the circuit of the CI run, commit 64a31c4).

## Behavioural model

model/baysteer.va is a Verilog-A model of the macro for OpenVAF, with the pins of the SPICE level `baysteer`. It sinks into IOUT the sum of the groups whose lines are high, each group being its unit count times the unit current times its own error, where the unit current is I_REF times the trim gain of TRIM[4:0] times the unit's share of I_T, times the measured range ratio while RANGE is high. Both outputs carry an output conductance about the IOUT voltage at which the groups were measured, and follow EN through a first-order lag whose wake and off times are those measured on the macro. `make all` compiles it, and Behavioural model (doc/) gives its equations and parameters.

Its parameters come from block runs at the corner of use (`signoff sim signoff/baysteer.toml model --corner CORNER`): I_REF of the V-to-I, I_T and I_CAS of the trim mirror at all 32 trim codes, the group currents on the extracted array with the bias generator fed by bench currents at the trim mirror's outputs for trim codes 0, 16 and 31, and the output conductance from IOUT at 1.0 V and 0.6 V. The unit's share of I_T follows the trim gain as a quadratic through those three codes. The whole macro on transistors is then compared with the model where no parameter was taken: trim codes 7 and 26, codes 64, 128 and 192, and IOUT at 0.3 V.

| Corner | Full scale at trim code 16, transistors | Largest difference from the transistors | Case | Other cases | Model, largest DNL | Unit σ(I)/I |
|---|---|---|---|---|---|---|
| tt | 102.379 µA | 0.139 % | IOUT at 0.3 V | within 0.004 % | 0.0104 LSB | 1.40 % |
| slow | 114.403 µA | 0.124 % | IOUT at 0.3 V | within 0.002 % | 0.0095 LSB | 1.57 % |
| fast | 91.898 µA | 0.189 % | IOUT at 0.3 V | within 0.010 % | 0.0115 LSB | 1.22 % |

These are from the model bench run by `make model-records` on 2026-12-26 at each corner (commit a4db69a). The transistor figures are from the schematic with source_array extracted (capacitance only). The specification allows 1 % between model and transistors. The model's output conductance is linear, so it sinks slightly too much near the bottom of the output range.

The records below are model estimates from the same `make model-records` run. Each of 300 samples a corner draws every group's error from the unit's σ(I)/I at that corner (numpy seed 1 at tt, 2 at slow, 3 at fast), and 1,000 parts a corner go through the production trim procedure.

| Corner | Worst DNL, 300 samples | Worst INL, 300 samples | Samples meeting DNL and INL | Trimmed full scale, 1,000 parts |
|---|---|---|---|---|
| tt | 0.322 LSB | 0.447 LSB | 300 | 102.13 to 102.66 µA |
| slow | 0.311 LSB | 0.522 LSB | 300 | 102.82 to 103.52 µA |
| fast | 0.266 LSB | 0.393 LSB | 300 | 100.65 to 101.18 µA |

The trim record draws only the array's mismatch, since no block run measures the spread of the reference, the op-amp offset or the trim units.

## Decoder

The decoder is synthesisable SystemVerilog (rtl/decoder.sv). Its self-checking testbench compares all 19 outputs with a reference model over every code, rising and falling, then 2,000 random codes (seed 1) with 40 resets asserted between clock edges, and checks every output for unknown bits after power-up and after each reset. The kit's OpenROAD flow places and routes it with the clock constrained at 10 MHz, three times the fastest code update, and the routed design is timed at the slow and fast Liberty corners with a 5 % derate. The figures below come from `signoff sim signoff/baysteer.toml logic --corner tt` and `signoff sim signoff/baysteer.toml flow --corner tt`, run on 2026-12-25. The logic figures are from the RTL, and the timing is from the routed decoder with its wires extracted by the flow.

| Parameter | Limit | Result | From |
|---|---|---|---|
| Outputs that differ from the reference model | 0 | 0 | RTL in Icarus |
| Clock cycles compared | at least 256 | 2,514 | RTL in Icarus |
| Unknown output bits after reset (137 checks) | 0 | 0 | RTL in Icarus |
| Routing, antenna and electrical violations | 0 | 0 | routed decoder |
| Worst slack at the slow corner (hold, code[0] to bin[0]) | at least 0 | 0.336 ns | routed decoder, 1.08 V, 125 °C Liberty |
| Worst slack at the fast corner (hold, code[0] to bin[0]) | at least 0 | 0.112 ns | routed decoder, 1.32 V, -40 °C Liberty |
| Cells, without fillers | | 95 | routed decoder |
| Core area | | 3,483.6 µm² | routed decoder |

The setup slack is 49.0 ns at the slow corner and 49.5 ns at the fast corner, with CODE arriving up to a third of the period after the edge and the outputs given half of it. The inputs, constraints and flow settings are described in Decoder verification and place and route.

## Layout

Of the macro, only the source array (cell `source_array`) is drawn. It contains the 256 units, the reference stack and cascode gate diode of the bias generator, the 40 µm by 40 µm VCAS capacitor over the centre, and a ring of dummy units, in common centroid about a central reference column. layout/source_array.tcl draws it in Magic from the map that scripts/gen_source_array.py types out with the netlist. The cell measures 152.06 µm by 328.4 µm over all layers, 49,937 µm² against a budget of 0.05 mm². The switch cells are meant to sit below its bottom edge, where the pins are.

Every pin is at the bottom edge. The positions below are the centres of the pin labels in the top cell of build/gds/source_array.gds, in µm from the cell origin at its lower left corner.

| Pin | Layer | x | y |
|---|---|---|---|
| VSS | Metal5 | 0.5 | 0.5 |
| VBN | Metal3 | 2.0 | 0.25 |
| STACK_DRAIN | Metal3 | 73.5 | 0.25 |
| VCAS | Metal3 | 77.5 | 0.25 |
| D_T0 | Metal4 | 8.6 | 1.2 |
| D_T1 | Metal4 | 16.6 | 2.0 |
| D_T2 | Metal4 | 9.4 | 2.8 |
| D_T3 | Metal4 | 17.4 | 3.6 |
| D_T4 | Metal4 | 18.2 | 4.4 |
| D_T5 | Metal4 | 10.2 | 5.2 |
| D_T6 | Metal4 | 34.2 | 6.0 |
| D_T7 | Metal4 | 19.8 | 6.8 |
| D_T8 | Metal4 | 27.8 | 7.6 |
| D_T9 | Metal4 | 11.0 | 8.4 |
| D_T10 | Metal4 | 43.0 | 9.2 |
| D_T11 | Metal4 | 11.8 | 10.0 |
| D_T12 | Metal4 | 21.4 | 10.8 |
| D_T13 | Metal4 | 12.6 | 11.6 |
| D_T14 | Metal4 | 28.6 | 12.4 |
| D_B0 | Metal4 | 85.4 | 13.2 |
| D_B1 | Metal4 | 69.4 | 14.0 |
| D_B2 | Metal4 | 70.2 | 14.8 |
| D_B3 | Metal4 | 13.4 | 15.6 |
| D_DUMP | Metal4 | 71.0 | 16.4 |

The group drains are 0.4 µm buses on a 0.8 µm pitch over the bottom dummy row, each starting at its pin and as long as the columns it serves. The VSS pin is a 1 µm square of Metal5 at the corner of the VSS grid, so the whole current of the array leaves through that corner. The array passes the kit's DRC with no error and matches spice/source_array.spice in LVS. The same CI run measured the drawn GDS with the project's own scripts:

| Check | Limit | Result |
|---|---|---|
| Farthest N+ point from a substrate tie (LU.b, point by point) | at most 20 µm | 8.85 µm |
| N+ areas farther than 20 µm from a tie | 0 | 0 |
| Spaces beside wide metal (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) | 0 | 0 |
| Worst VSS difference between a unit's source and the reference's at full scale | at most 0.1 mV | 0.048 mV |
| Units and reference fingers that the drop figure found | 256 and 16 | 256 and 16 |

The source drop uses the largest sheet and via resistances at 85 °C. The methods are given in Own layout checks of the source array, and the floor plan and extracted capacitances in Source array layout. The other blocks have no layout yet, so the macro has no outline or pin positions of its own.

## Curves

The plots are drawn by `make plots`, which runs the benches below with `signoff sim` and the model records with `make model-records`, keeps their data in build/, and writes the pictures into doc/. Every curve of this section was drawn on 2026-12-26 from runs at commit a4db69a, so the curves and the table at the end of this section show the circuit as it was before the power-down and the electrode range, and their figures differ from the tables above. The DNL histogram is a model estimate, the picture of the array is rendered from its GDS, and the other curves come from the schematic with source_array extracted with capacitance only.

![DNL and INL against code](dnl_inl.png)

DNL and INL against code at the slow corner, for the two fixed-seed samples of the dnl and inl rows, built from the measured current of each segment and binary group with an endpoint fit.

![Largest DNL over 300 mismatch samples](dnl_histogram.png)

Largest |DNL| of each of 300 mismatch samples at the three corners, a model estimate from `make model-records`, with the specification's limit and the stretch limit.

![Full scale against trim code](trim_law.png)

Full scale against trim code at the three corners without mismatch, from the trim bench (code 255, IOUT at 0.6 V).

![Full scale against IOUT](compliance.png)

Change of the full scale at trim code 16 as IOUT falls from 1.0 V to 0.3 V, at the three corners.

![Code 0 to 255 step](steps.png)

The current into the IOUT pin at the slow corner after the edge from code 0 to 255, in LSB from the operating point at code 255, with IDUMP returned to VDD and to 0.6 V, and the 0.5 LSB band. This is the slowest of the four large steps of the steps bench.

![Start-up after a supply ramp](startup.png)

IOUT at code 255 as VDD ramps from 0 V in 1 µs and in 1 ms at the slow corner, with the 1 % band about the final value.

![source_array with its pins](source_array_pins.png)

The drawn source array with the positions of its pins, rendered with KLayout from the GDS.

The runs behind the curves, on the circuit before the power-down and the electrode range, gave these figures:

| Run | Figures |
|---|---|
| linearity, slow, 2 samples | DNL 0.113 and 0.210 LSB, INL 0.157 and 0.263 LSB |
| trim, tt, slow and fast | full scale at trim codes 0 and 31 of 77.49 and 121.11 %, 77.49 and 121.11 %, and 77.50 and 121.11 % of code 16 |
| compliance, tt, slow and fast | fall of full scale of 0.19 %, 0.17 % and 0.24 % |
| steps, slow | 0 to 255 within 0.5 LSB at 230.6 ns with IDUMP at VDD and at 195.1 ns with IDUMP at 0.6 V |
| startup, slow | 35.1 µs after the 1 µs ramp, 0 after the 1 ms ramp, peak 1.20 % |
| model records, tt, slow and fast | worst DNL over 300 samples of 0.322, 0.311 and 0.266 LSB |

## Not run

The following has not been simulated or checked:

- the mismatch of the reference, the op-amp offset and the trim units in any record, on the model or on transistors
- the kit's DRC and LVS on the routed decoder, and the decoder's testbench on the routed netlist with cell delays (Icarus leaves out the cells' timing paths)
- the macro with source_array extracted with resistance (the VSS resistance is covered by the array's own DNL row on the resistive extraction and by the source-drop figure)
- a layout of the V-to-I converter, trim mirror, switch cells and buffers, and of the macro's top level (the decoder is routed on its own by the flow, outside any macro layout)
- the output noise in transient, since ngspice's devices are silent there (the noise figures are .noise estimates at code 255, see Noise)
- the transient benches (settle, steps, start-up, function) and the linearity benches at the crossings of the supply, temperature, process and resistor ranges: they run at the three sign-off corners only, and the crossings run the short block benches (see Records kept outside CI, Crossings of the ranges), where the refstart bench covers the reference's start
- the margin bench with the extracted array, since it reads devices by their schematic names (it runs on the schematic, at the corners and at the crossings)
- the trimmed full scale over mismatch samples on transistors, since the trimmed bench runs without mismatch (the model's trim record covers the array's mismatch)
- the decoder and its flip-flops at a supply below its range
- the curves at other corners than those given under Curves
