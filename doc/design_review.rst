Design review
=============

The plan was reviewed before any design work, by reading and calculation against the specification and its locked limits. A second reading of the plan added S1 and S2, a review of the drawn core, the model and the logic added R8 to R12, and a review of the margins and the modes, made once the specification's rows were met, added R13 to R20. The modes (power-down and the electrode range) are covered by R16 to R19. Each finding below names the fix taken and the test or run that covers it. Severity is high where a row could pass with the circuit not doing its job, and medium where a budget was wrong.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The supply figure counted the steered current. At codes 127 and 128 IDUMP carries about 51 uA and the load diode about 51 uA, so with either on the VDD source the figure reads 83 to 134 uA against the 80 uA limit.
     - high
     - IDUMP is its own pin, and every bench feeds IDUMP and the load diode from their own VDD-level sources. The supply figure reads the VDD pin alone, and the bench prints IOUT plus IDUMP against the full scale.
     - supply bench (idd_ua, steered_ua, steered_pct)
   * - R2
     - The start-up figure could pass a dead or a good start wrongly. On the 1 ms ramp IOUT settles before the ramp ends, so a time after the ramp is negative, and where the reference never starts IOUT's own final value is near zero and the band test passes.
     - high
     - Code 255 is loaded before the ramp ends and the run goes 300 us past it. The final value is the mean over the last 50 us, and the time is the last instant outside 1% less the ramp's end, at least 0. A final value under half of the DC value, or more than 1% from it, reports the whole run.
     - startup bench at both ramps, with tests of its measurement on a good, a late, a dead and a stalled waveform
   * - R3
     - The transient benches blew the time budget. The macro has about 1,100 devices, so a 1 ms ramp at a fixed fine step takes hours, and a free-running clock adds thousands of breakpoints.
     - high
     - Step plans in every transient bench. A 0.1 ns grid of time points covers only the settling window, the maximum step is 1 ns elsewhere with breakpoints at the clock edges, the start-up step follows the ramp (ramp/500 during it and at most 50 ns after), and the clock stands still once the code is loaded.
     - recorded CPU-time table (make times)
   * - R4
     - The VBN budget was five times too loose. 1 mV on VBN moves every unit by about 2.4% (3 LSB at mid-scale), and VBN's time constant of about 0.45 us leaves a kick undecayed after 300 ns. A decoupling capacitor makes the residual larger up to about 200 pF.
     - medium
     - VBN within 0.1 mV and VCAS within 3 mV 300 ns after the 127-to-128 edge, with no capacitor on VBN. The kick is kept small by the cascode and by the charge balance of the 15-to-16 handover.
     - settle bench (vbn_mv, vcas_mv)
   * - R5
     - Matching was computed at 27 C. At -20 C g_m/I_D rises to about 24 /V, so a 15 um2 bottom device gives 2.2 to 2.6% and the 0.35 LSB stretch row fails most of the time.
     - medium
     - The bottom device is sized for sigma(I)/I of at most 1.6% at the slow corner (about 34 um2), with the VBN capacitance redone.
     - linearity bench, 30 samples at the slow corner
   * - R6
     - The trim step had no room for mismatch. A step of 1/71 is 1.408%, 0.09% under the limit, and at the carry from 15 to 16 sigma(step) is sqrt(31) sigma_u / 71.
     - medium
     - Trim units are matched to sigma(I)/I of at most 0.35%. The trim_step row runs on a fixed-seed mismatch sample at every corner.
     - trim bench with two samples, and a 30-sample run outside CI (make trim-samples)
   * - R7
     - The function bench would have measured the load diode, which carries only leakage at code 0 and recovers slowly, so code 1 after code 0 reads about 1 LSB low 300 ns later at the slow corner.
     - medium
     - The function bench reads the current at the IOUT pin through a 0 V source, with the diode and 2 pF kept as the load. The settle bench reads the diode's current, which is what the next stage mirrors.
     - function bench
   * - S1
     - The settling bench had no defined final value. Taken from the last sample, a slow VBN residual of 1.5 LSB at 300 ns reads as 0.3 LSB and passes. A reference that stalls at a fraction of its current also passes start-up against its own final value.
     - high
     - The settle bench takes its final value from an operating point at code 128 with the same load, and starts the edge from code 127 held for about 1.5 us (four to five VBN time constants). The start-up measurement reports the whole run unless its final value lies within 1% of the DC operating point at code 255.
     - settle bench (final_ua), startup bench (final_ua, dc_ua) and the stalled-waveform test
   * - S2
     - The plan judged the macro's rows only on schematics. A drain wire of one segment coupled to VBN by 150 fF more than the others, moving 0.2 V at the 127-to-128 edge, puts 0.43 mV on VBN and misses settling, while the schematic macro and any array-only run pass.
     - medium
     - The extracted source_array is placed inside the transistor macro, and every bench of the macro runs on it against the same rows.
     - every macro row of signoff/baysteer.toml, where source_array is a cell with its layout (capacitance extraction)
   * - R8
     - The planted missing tie row could not fail. A unit's N+ is about 17 um tall on an 18 um pitch, so with one tie row left out no N+ point is farther than about 17.5 um from a tie.
     - high
     - The layout fault leaves out the ties of both tie rows of one unit row. The middle of that row then lies about 27 um from a tie while each N+ strip still ends within 20 um of one. The own tie-distance script measures point by point and prints the worst distance.
     - tie_distance row (at most 20 um) and its planted fault missing_tie_rows
   * - R9
     - model_agreement was circular or wrong. Group currents taken from the macro at its own VBN sum to the macro's full scale by construction, and a fixed VBN across corners puts the model over 10 % off at slow, because 1 mV of VBN is 2.4 %.
     - high
     - The model bench feeds bias_gen and source_array from bench current sources at the trim mirror's code-16 I_T and I_CAS of the same corner, taken from a run of the V-to-I and trim mirror into bias_gen, and records each group's current as a ratio to I_T. The model's full scale is I_REF times the trim gain times the unit share and group errors, corrected by the output conductance to IOUT = 0.6 V, and is compared with the whole macro on transistors in a run that gives no parameter.
     - model bench (model_agreement at every corner), and the planted fault binary_unit_swap on the model_dnl row
   * - R10
     - The cascode gate diode MD (2.2 um by 4 um) could not be drawn as a 5 um unit finger. Drawn at 5 um, LVS fails, and widening the schematic lowers VCAS and leaves the bottom device about 2 mV of margin at trim code 31.
     - medium
     - The reference stack is drawn as 16 unit copies in the centre column, and MD keeps its own size in a channel at the centroid between two dummies of the same size.
     - LVS of signoff/source_array.toml, and the compliance rows on the extracted array. The margin bench probes devices by their schematic names, so it runs with ``--schematic`` only.
   * - R11
     - Capacitance-only extraction cannot move a DC figure, and the command benches would have kept simulating the schematic array.
     - medium
     - signoff/source_array.toml extracts the array with resistance for array_dnl. The own source-drop script computes the worst unit-to-reference VSS drop from the drawn rails, vias and grid. source_array left benches/macro.inc, and every bench and command bench gets its one definition from the configuration.
     - array_dnl on the resistive extraction, and the source_drop row (at most 0.1 mV)
   * - R12
     - OpenVAF has no random-number functions, so the model cannot draw its own mismatch, and a 300-sample record on transistors would take about 50 minutes on 8 cores.
     - low
     - The mismatch records draw each group's error in Python from the unit σ(I)/I that the model bench measures at each corner (256 separate units with the kit's statistical models), with a recorded seed, and pass the errors to the model as instance parameters. The records are labelled model estimates.
     - model records (make model-records)
   * - R13
     - Large code steps settled slowly, and the only settling row was the step that cancels its own kick. 300 ns after 0 to 255 IOUT was 1.58 LSB short at tt and 2.38 LSB at fast, because a group's drain swung between about 0.75 V on the dump side and IOUT's 0.59 V, and the swing reached VCAS and VBN through the cascodes' overlap.
     - high
     - The switch drivers pull up to VH (switch_bias), one switch V_GS above a fixed 0.4 V, so the on switch runs saturated on either side. The dump switches return to IDUMP through one cascode (dump_cascode) that holds their drains near IOUT's level, which takes out the switch's own drain-induced shift. VH carries 9.6 pF, with 2.4 pF across its level resistor. VBN is driven by bias_amp.
     - steps bench (project row steps, at most 300 ns at every corner, with IDUMP at VDD and at 0.6 V), judged at the IOUT pin against the operating point at each final code
   * - R14
     - At ff and 85 C the reference stack's cascode ran linear (VBN 143 mV), so the units carried 3 to 5 % more than I_T/16 depending on the trim code and trim_high fell to 120.2 %.
     - medium
     - bias_amp holds the stack's drain at a set point near the units' drain potential (0.39 to 0.49 V over the corners) and drives VBN. The stack cascode keeps 81 mV above V_DSsat at fast, 172 mV at tt and 252 mV at slow, and at least 80.4 mV at the crossings of the ranges (ff, 1.08 V and 85 C), and the stack bottom runs within 9 mV of the probed unit's. trim_high is 121.10 % or more at every corner and crossing run.
     - margin bench (stack_cascode_mv, with ``--schematic``), trim rows and trim_high_low_supply, the crossings, and the project row bias_loop_phase_margin (at least 55 degrees at every corner)
   * - R15
     - model_agreement was taken where the model's parameters were fitted, so it read 0.001 % by construction, and one unit share for every trim code was 1.4 % low at trim code 0 and 0.7 % high at 31 at the fast corner.
     - high
     - The unit share is a quadratic in the trim gain, fitted at trim codes 0, 16 and 31, and the output conductance is taken between IOUT of 1.0 and 0.6 V. The model is compared with the whole macro on transistors at trim codes 7 and 26, codes 64, 128 and 192, and IOUT at 0.3 V, none of which gives a parameter, and the worst of them is the figure.
     - model bench (model_agreement at every corner, with each case's error printed)
   * - R16
     - A wake from power-down that restarts the reference from zero takes as long as the start after a supply ramp.
     - high
     - In power-down every branch on VBP is cut in its drain path and the V-to-I diode, the cascode gate diode (its drain now leaves the array on the port CAS_DIODE) and bias_amp's output open, so VBP, VCAS and VBN keep their charge on their own gates. That holds through a 20 us power-down, and the wake takes about 4.4 us at tt. The kit's sg13_lv gates leak by tunnelling (about 1 pA/um2), so after 40 ms at 85 C the held nodes are lost and the wake is a full restart. A self-ending pull-down on VBP and a boost into VCAS bring that restart to 13.9 to 14.9 us in the LED range and 11.1 to 11.8 us in the electrode range, still over 10 us, because bias_amp slews VBN from its 0.5 uA tail. The attempts are in Design failures of the power-down and wake.
     - wake bench in both ranges, after 20 us and after 40 ms at 85 C (wake, wake_long_gap); the long gap is listed in signoff/pending
   * - R17
     - bias_amp would overshoot on a wake, because its sense node runs to the rail while the hold is on.
     - high
     - bias_amp's output switch closes about 1 us after EN rises (node LATE), once the group drains and VCAS are back, which took the wake's peak after 20 us from 8.7 % to about 1 to 4 % in the LED range. The clamp of the sense node was not built. After 40 ms at slow the peak is 10.9 %, after 20 us in the electrode range IOUT spikes in the first 0.5 us while VBN is still held, and the start after a 1 us supply ramp at slow peaks 17 to 18 % once bias_amp's mirror load was widened for the electrode range. These are listed in signoff/pending.
     - wake_peak, wake_peak_long_gap and startup_peak rows
   * - R18
     - The power-down budget of 10 nA cannot hold, because the start-up pull-up and the powered decoder leak.
     - high
     - EN cuts the start-up pull-up and the trim mirror's hold pull-up, and the budget is 50 nA at typical. The powerdown bench includes the decoder as the kit cells of its Yosys netlist, typed out by scripts/gen_decoder_spice.py, which draw most of the VDD pin's leakage at the fast corner. IOUT and IDUMP leaked 8.5 nA at tt through the output and dump switches, whose common source the units held at ground. Each switch cell now has a foot under its steering pair, off in power-down, so the pair's source rises about 90 mV and both switches see a negative V_GS: 0.353 nA at tt and 22.1 nA at fast.
     - powerdown bench (powerdown_idd and powerdown_iout at tt and at every corner)
   * - R19
     - The new transient benches would break CI's time if each step had a deck of its own.
     - medium
     - The four steps of each range run back to back in one deck (steps, and electrode_steps into the electrode load with 1.5 us windows), driven from static codes through the kit buffers with 0.2 ns edges, sharing one stimulus script and one include of judging code. The start-up bench takes its final value from an operating point of the same circuit, where a second macro used to be simulated over the whole 301 us, which halved its runs.
     - CI wall time: 3739 s on 8 cores (README, and CI run times in Records kept outside CI), against the aim of 30 minutes. The transient benches' forced time points were thinned and two benches skip the failing direct Newton iteration (Time points and operating points, in the same document), and model_dnl got a bench of its own after that run, which took the next clean-clone run (commit 29dc3c4) to 2939 s. The bench time table (make times) was not measured again.
   * - R20
     - benches/refstart.sp compared with ``<`` in control-block ``if`` lines, which ngspice reads as redirection, so its dead-start branch could not act.
     - low
     - The comparisons use ``lt``. With the start-up kick device taken out of vi_stage in a copy of the bench's netlist (run by hand at tt), the 1 us ramp left I_REF at 0.01 uA and the bench printed the whole run, 300 us, as the start-up time.
     - refstart bench
   * - R26
     - With IDUMP at 0.3 V dump_cascode runs in triode, the group drains swing, and large steps miss 300 ns.
     - medium
     - The 3.3 MHz code rate is given for IDUMP at 0.6 V or above.
     - pin tables; no row runs IDUMP at 0.3 V
