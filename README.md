# baysteer

baysteer is a trimmed 8-bit current-steering DAC hard macro on IHP SG13G2. It sets the LED pulse current of a heart-rate patch, sinking code × 0.4 µA into IOUT with a full scale of 102.4 µA (256 LSB), from one 1.08 to 1.32 V rail over -20 to 85 °C. It is built from sg13_lv devices only. Leaf cells are xschem schematics, the levels above them are SPICE, and the decoder is synthesisable SystemVerilog.

A V-to-I converter forces the external reference VREF (0.25 V) across an rppd resistor and mirrors the resulting 8 µA into a 5-bit trim mirror. The trimmed current I_T feeds a high-swing cascode bias generator whose VBN and VCAS drive 256 unit sinks. Fifteen thermometer segments of 16 units carry CODE[7:4], groups of 8, 4, 2 and 1 units carry CODE[3:0], and one dump unit is always steered to IDUMP, so IOUT plus IDUMP is the full scale at every code. The cascode gate diode of the bias generator is sized for the moderate inversion where the units run, which keeps the unit's bottom device in saturation at the slow, cold corner where a square-law quarter-size diode does not.

```
VREF ─► opamp ─► vi_stage ─ VBP ─► trim_mirror ─ I_T, I_CAS ─► bias_gen ─ VBN, VCAS ─► 256 unit_cell
                  (rppd)            TRIM[4:0]                  (in source_array)         │ 20 group drains
CODE[7:0], CLK, RST_N ─► decoder (registered) ─ T[14:0], B[3:0] ─► sg13g2_buf_2 ─► 20 switch_cell ─► IOUT, IDUMP
```

## Pins

| Pin | Type | Range | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | analog and logic supply |
| VSS | ground | 0 V | |
| VREF | analog input | 0.25 V, from up to 10 kΩ | reference voltage |
| IOUT | analog output | 0.3 to 1.0 V | sinks the code current |
| IDUMP | analog | 0.3 V to VDD | sinks the current of the units that are off, returned to VDD outside the macro |
| CLK | digital input | up to 3.3 MHz | decoder clock, rising edge |
| RST_N | digital input | active low | asynchronous reset of the decoder to code 0 |
| CODE[7:0] | digital input | set up before CLK | DAC code |
| TRIM[4:0] | digital input | static | trim code, 16 is nominal |

The SPICE level `baysteer` (spice/baysteer.spice) takes the decoder's registered outputs T14 to T0 and B3 to B0 as its code pins, since the decoder is simulated from its RTL.

## Results

Every figure below is from the schematic, from the whole run of `signoff run signoff/baysteer.toml` that `.ci/run` made on a clean clone on 2026-12-25, over the tt, slow and fast corners (ss at 1.08 V and -20 °C with the lowest rppd sheet resistance, ff at 1.32 V and 85 °C with the highest). The worst value and the corner where it falls are given. Mismatch rows use fixed seeds. That run predates the drawn source array: its netlist still carried estimated wire loads on VBN, VCAS and the group drains, which the array's netlist has since dropped. The drawn array has its own configuration (signoff/source_array.toml) and results, given in Source array layout, and is not yet in the macro's runs.

| Row | Limit | Worst | Where |
|---|---|---|---|
| trim_low, full scale at trim code 0 against code 16 | at most 80 % | 78.54 % | fast |
| trim_high, full scale at trim code 31 against code 16 | at least 120 % | 120.20 % | fast |
| trim_step, largest step between trim codes (2 samples) | at most 1.5 % | 1.421 % | slow, sample 2 |
| trimmed_full_scale, trimmed at 27 °C and 1.2 V, over 1.08 to 1.32 V and -20 to 85 °C | 97.28 to 107.52 µA | 101.56 to 103.64 µA | slow, -20 °C, 1.32 V (highest) |
| dnl (2 samples a corner) | at most 0.6 LSB | 0.146 LSB | slow, sample 1 |
| inl (2 samples a corner) | at most 1 LSB | 0.170 LSB | slow, sample 2 |
| linearity_yield (30 samples) | at least 28 of 30 | 30 of 30 | slow |
| dnl_stretch (30 samples, stretch) | at most 0.35 LSB | 0.245 LSB | slow, sample 27 |
| compliance, fall of full scale from IOUT = 1.0 V to 0.3 V | at most 1 % | 0.62 % | fast |
| settling, code 127 to 128 to within 0.5 LSB | at most 300 ns | 18.7 ns | fast |
| phase_margin of the V-to-I loop | at least 55° | 80.7° | fast |
| startup, after a 1 µs and a 1 ms supply ramp | at most 100 µs | 24.2 µs | slow, 1 µs ramp |
| supply_current, VDD pin alone | at most 80 µA | 29.0 µA | tt |
| function_typical, full scale through the decoder at trim code 16 | 99.33 to 105.47 µA | 102.93 µA | tt |
| function, largest error over the clocked sequence | at most 1 LSB | 0.266 LSB | fast |

The rows model_agreement, logic_bench, logic_vectors, logic_reset, flow_violations, flow_slack_slow and flow_slack_fast are not built yet and stand in signoff/pending, so the run ends in SIGNOFF OPEN. The planted fault (a square-law quarter-size cascode gate diode) fails the compliance row, as it must.

The VBN hold in the trim mirror, which keeps IOUT from overshooting after the supply ramp, was added after that run. Its own runs (start-up, trim, crossings) are under Records kept outside CI.

The settle bench of the same run also prints the bias excursions 300 ns after the edge. They are at most 0.001 mV on VBN and 0.019 mV on VCAS, against 0.1 mV and 3 mV. The margin bench (`signoff sim signoff/baysteer.toml margin --corner slow`, run outside `signoff run` because no row reads it, here within `make times` on 2026-12-25) gives the unit bottom device 33.3 mV of V_DS above its V_DSsat at trim code 16 and 25.1 mV at code 31 at the slow corner, with IOUT at 0.3 V.

## Use

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows listed in signoff/pending, which CI prints.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make function` | builds the netlists, the stimuli and the decoder for d_cosim, then runs the function bench at the typical corner, which prints IOUT for each code of the clocked sequence |
| `bash .ci/run` | installs what CI uses, builds everything from source, runs the Python tests and then `signoff run` on each configuration in signoff/, and prints signoff/pending (its test command is `make test`) |

`.ci/run` took 706 s of wall time (11.8 minutes) on 8 cores, on a clean clone with an empty HOME on 2026-12-25; `signoff run` was 684 s of it. It has not been run on 2 cores. The nearest record is the bench time table under Records kept outside CI, where one pass over every bench at the three corners (more samples than the sign-off runs at tt and fast) took 64 minutes of wall time pinned to 2 cores.

Records that are too long for CI are make targets: `make times` (CPU, wall and longest-run time of every bench at each corner on 8 and 2 cores, under Records kept outside CI), `make trim-samples` (the trim bench on 30 mismatch samples) and `make crossings` (the short block benches at the crossings of the supply, temperature, process and resistor ranges that the three corners leave out).

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: opamp, vi_stage, trim_mirror, bias_gen, unit_cell, switch_cell |
| spice/ | vtoi.spice, source_array.spice (typed out by scripts/gen_source_array.py) and baysteer.spice |
| layout/ | the Magic script that draws source_array and the map of drawn positions that it reads |
| rtl/ | the decoder |
| benches/ | ngspice decks, their fixtures, the d_cosim wrapper and the trimmed command bench |
| baysteer/ | the production trim procedure, the linearity and start-up measurements, and the layout rule and source-drop scripts |
| scripts/ | generators of the source array and its map, of the bench stimuli and of the layout picture, and the bench timer |
| signoff/ | the configurations of the macro and of the drawn array, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | design review, design failures, records and the array layout |
