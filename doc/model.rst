Behavioural model
=================

model/baysteer.va is a Verilog-A model of the macro for OpenVAF. Its pins are those of the SPICE level ``baysteer`` in the same order, so EN and RANGE follow TRIM0 and the decoder's registered lines T14 to T0 and B3 to B0 are its code pins. ``make all`` compiles it to build/model/baysteer.osdi, which ngspice loads with ``pre_osdi`` in a control block ahead of the circuit, or through the ``osdi`` key of [spice] in signoff/baysteer.toml.

The reference current is the transconductance times V(VREF). The trim gain is a fixed part plus one weight for each switched group of the trim mirror that is on (TRIM1 and TRIM0, and the seven thermometer segments that TRIM[4:2] turns on, segment k while the value of TRIM[4:2] exceeds k), and the unit current is I_REF times that gain times the unit's share of I_T. The share is not constant over the trim codes, because the units and the reference stack do not track exactly as I_T changes, so it is taken as unit × (1 + unit_slope × x + unit_curvature × x²), with x = gain / gain_nominal − 1. Group k of n_k units (16 for T14 to T0, and 8, 4, 2 and 1 for B3 to B0) carries n_k times the unit current times (1 + error_k). IOUT sinks the sum of the groups whose lines are high, and IDUMP sinks the others and the dump unit. Both currents are scaled by 1 + relative_conductance × (V − vref_out), with V the voltage of the pin against VSS.

With RANGE high every group current and the dump unit are multiplied by the range ratio, range_ratio × (1 + range_slope·x + range_curvature·x²) with x the trim gain's offset from gain_nominal, so the electrode range keeps the LED range's trim gain, unit share, group errors and output conductance.

EN acts through a wake state a, the voltage of an internal node, which is 1 while the macro operates and 0 in power-down, and both IOUT and IDUMP are multiplied by it. The state is a first-order lag of EN with its own time constant in each direction, da/dt = e × (1 − a) / τ_wake − (1 − e) × a / τ_off, where e is the logic level of EN, τ_wake = wake_time / ln 100 and τ_off = off_time / ln(100 × 255/256). After EN rises the current is within 1 % of its final value after ln 100 time constants, which is wake_time. After EN falls the current at code 255, 255/256 of full scale, is below 1 % of full scale after ln(100 × 255/256) time constants, which is off_time. The node's balance is scaled by 1 pF to keep its currents near those of the circuit. The lag is the same at every code and in both ranges, and the model shows neither an overshoot on wake, nor a wake that depends on how long the power-down lasted, nor the leakage in power-down.

A pin counts as high through a tanh about half of V(VDD) with a width of 20 mV, because OpenVAF is continuous in time only. The model draws no current from VDD, VREF or the digital pins, and the wake state is its only dynamics.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Meaning
     - Taken from
   * - transconductance
     - A/V
     - I_REF / VREF
     - I_REF of the V-to-I at VREF = 0.25 V
   * - gain_fixed
     -
     - I_T / I_REF at trim code 0
     - trim mirror at code 0
   * - gain_bit0, gain_bit1
     -
     - added gain of TRIM0 and TRIM1
     - trim mirror at codes 1 and 2, less code 0
   * - gain_segment0 to gain_segment6
     -
     - added gain of trim segment k
     - trim mirror at code 4k + 4, less code 4k
   * - unit
     -
     - unit current / I_T at trim code 16
     - sum of the 20 group currents (256 units) over 256 I_T, at trim code 16
   * - unit_slope, unit_curvature
     -
     - relative change of the share with x
     - the same share at trim codes 0 and 31, with x from the modelled gain, so the quadratic passes all three points
   * - gain_nominal
     -
     - g_nom, the modelled gain at trim code 16
     - trim mirror at code 16
   * - error_t14 to error_t0, error_b3 to error_b0, error_dump
     -
     - relative error of each group against n_k units
     - each group's current through its switch, at trim code 16
   * - relative_conductance
     - 1/V
     - slope of the full scale, as a share of it
     - IOUT at 1.0 V and 0.6 V with every group on, at trim code 16
   * - vref_out
     - V
     - IOUT voltage at which the groups were measured
     - 0.6 V
   * - threshold_width
     - V
     - width of the logic threshold
     - 20 mV
   * - range_ratio
     -
     - full scale with RANGE high over that with RANGE low (nominally 1/8)
     - sum of the 20 group currents at the electrode range's I_T and I_CAS over their sum at the LED range's, at trim code 16
   * - range_slope, range_curvature
     -
     - the range ratio's first and second order change with the trim gain's offset from gain_nominal
     - the same sums at trim codes 0 and 31
   * - wake_time
     - s
     - from EN rising until IOUT stays within 1 % of its final value
     - the macro at code 255 after a 20 µs power-down
   * - off_time
     - s
     - from EN falling until IOUT at code 255 is below 1 % of full scale
     - the same run

Block runs
----------

The model bench (``signoff sim signoff/baysteer.toml model --corner CORNER``, benches/model.py) simulates the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at the corner of the run, with source_array extracted (capacitance only) and the other blocks from their schematics:

- vtoi with the trim mirror, the range divider, bias_amp and bias_gen as its load, with VREF at 0.25 V through 10 kΩ and the trim and RANGE pins through 1 kΩ. I_REF is the drain current of the follower, and I_T and I_CAS are read through 0 V sources between the range divider and the reference stack, at each of the 32 trim codes with RANGE low and at trim code 16 with RANGE high.
- source_array with its 20 switch cells, its reference stack fed from bench current sources. Every select line is high, IDUMP is held at VDD, and each group is read through a 0 V source between its drain and its switch. One deck runs five operating points in turn with ``alter``: the code-16 I_T and I_CAS of the first run with IOUT at 0.6 V and at 1.0 V, then the code-0 and code-31 currents and the code-16 currents with RANGE high, each with IOUT at 0.6 V.
- 256 separate unit_cell instances on a bias_gen fed at the code-16 currents, each drain held at 0.6 V, with the kit's statistical sg13_lv models and the header's seed, and then the same units at the currents with RANGE high. σ(I)/I of the unit is the sample standard deviation over the mean, in each range.
- The whole macro at trim code 16 and code 255 with IOUT held at 0.6 V, in a transient of 35.5 µs that starts from the operating point. EN falls at 0.5 µs and rises at 20.5 µs with 1 ns edges, and each edge is timed where v(EN) crosses half the supply. The final value is IOUT before EN falls, which must be steady within 1 %. off_time runs until IOUT stays below 1 % of full scale (256/255 of that value) up to the rising edge, and wake_time until IOUT stays within 1 % of the final value to the end of the run.

The share at a trim code is the sum of the 20 group currents over 256 times that code's I_T. The trim mirror at codes 0, 1, 2 and every multiple of 4, the unit share at codes 0, 16 and 31, the conductance between 1.0 V and 0.6 V, the array at trim code 16 in both ranges and the one transient are therefore the only points that set parameters. The bench current sources stand where the range divider's outputs meet bias_gen. Every leaf cell instance of the block runs (trim mirror, range divider, bias ports, amplifier, switch and unit) is kept together at the head of benches/model.py.

The model_linearity bench (``python3 -m benches.model --linearity``) runs only the first two of these, fits the model and prints its DNL and INL over every code, with the model's default wake and off times, which do not act on a static transfer. The model_dnl row reads that bench. A fault on that row (binary_unit_swap) then runs neither the 256 units nor the whole macro, which matters because signoff runs a fault's rows with one job, at one corner after another.

range_ratio, range_slope and range_curvature are taken from the array's group currents in both ranges at trim codes 0, 16 and 31, rather than from the ratio of I_T alone, and placed on the trim gain as the unit share is. The ratio moves with the trim code because the current that bias_amp's offset drives through its sense path is a fixed current, whose share of the stack's current grows as I_T falls; with one ratio taken at trim code 16 the model was 1.19 % off at trim code 7 in the electrode range at the fast corner. The units run near weak inversion with RANGE high, so their share of I_T and the groups' errors need not be those of the LED range, and the group sum carries both. The ratio of I_T is printed beside it (current_ratio). Each range's array is fed at its own I_T and I_CAS from the reference block run, so the electrode range keeps the separation between the block runs and the macro that model_agreement needs.

The wake and off times are taken with IOUT held by a source, so they describe the macro's own pin current. A load on IOUT (such as the next stage's diode and 2 pF) adds its own response, which a circuit using the model carries itself. The times are measured in the LED range only. With RANGE high the bias nodes recharge from currents 8 times smaller, so the model's wake is optimistic there. A run in which IOUT does not fall below 1 % of full scale, does not settle by the end, or whose EN does not fall and rise once, stops the bench with an error rather than giving a time.

Comparison with the transistors
-------------------------------

The whole macro on transistors is run in the deck of the trimmed bench (benches/trimmed.py), one operating point after another with ``alter`` on the trim pins, the decoder lines, the RANGE source and the IOUT source. The power-down transient runs in the same deck, right after the fit point. None of the operating points sets a parameter:

.. list-table::
   :header-rows: 1

   * - Case
     - Trim code
     - Code
     - IOUT
     - Printed as
   * - fit point
     - 16
     - 255
     - 0.6 V
     - fit_error_pct
   * - low output voltage
     - 16
     - 255
     - 0.3 V
     - error_iout300mv_pct
   * - three quarter, half and quarter scale
     - 16
     - 192, 128, 64
     - 0.6 V
     - error_code192_pct, error_code128_pct, error_code64_pct
   * - trim codes inside the range
     - 26, 7
     - 255
     - 0.6 V
     - error_trim26_pct, error_trim7_pct
   * - fit point, RANGE high
     - 16
     - 255
     - 0.6 V
     - electrode_fit_error_pct
   * - RANGE high, the electrode load's level
     - 16
     - 255
     - 1.0 V
     - error_electrode_iout1v_pct
   * - RANGE high, each case of the LED range above
     - as above
     - as above
     - as above
     - error_electrode_iout300mv_pct and so on

IOUT at 1.0 V is a fit point only with RANGE low, where the conductance is taken, so with RANGE high it is a case. The model deck holds one instance of the model for each case with static trim, RANGE and code pins and EN high, and one more whose code is swept over every code at trim code 16 in the LED range. Each case's error is the model's IOUT current over the transistors' less one, with its sign. model.fs_error_pct is the largest |error| of the cases of both ranges away from the fit points, and fs_error_signed_pct is that case's error with its sign. The two fit points are printed apart, since they check only that the bench's bias feed reproduces the macro in each range. The bench also prints both full scales at each fit point (256/255 of the current at code 255), range_ratio, wake_us and off_us, the model's largest |DNL| and |INL| over every code with an endpoint fit (model.dnl_lsb, model.inl_lsb), the unit's σ(I)/I in both ranges, the shares and the parameters. It writes them, with the block currents, to model.json in its run folder, where the model records read them. Currents are echoed to six digits, so the case errors are resolved to about 0.001 %.

Results
-------

These figures predate the electrode range, the power-down and the RANGE-high cases. ``signoff sim signoff/baysteer.toml model --corner CORNER``, run by ``make model-records`` on 2026-12-26 at commit a4db69a (the circuit of the CI run behind the README's Results), with bias_amp, the switch drive, the dump cascode and the thermometer-coded trim bits in the macro. The transistor figures are from the schematic with source_array extracted (capacitance only), the parameters from the block runs of the same run. The errors below are the bench's, with their sign.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Transistors, full scale at the fit point
     - 102.379 µA
     - 114.403 µA
     - 91.898 µA
   * - Model, full scale at the fit point
     - 102.382 µA
     - 114.405 µA
     - 91.905 µA
   * - fit_error_pct
     - 0.0029 %
     - 0.0018 %
     - 0.0078 %
   * - error_iout300mv_pct
     - 0.139 %
     - 0.124 %
     - 0.189 %
   * - error_code192_pct, code128, code64
     - 0.0034, 0.0031, 0.0031 %
     - 0.0015, 0.0014, 0.0014 %
     - 0.0075, 0.0078, 0.0078 %
   * - error_trim26_pct, error_trim7_pct
     - 0.0017, 0.0040 %
     - 0, 0.0020 %
     - 0.0038, 0.0096 %
   * - model.fs_error_pct (model_agreement, at most 1 %)
     - 0.139 %
     - 0.124 %
     - 0.189 %
   * - model.dnl_lsb (model_linearity.dnl_lsb gives the model_dnl row)
     - 0.0104 LSB
     - 0.0095 LSB
     - 0.0115 LSB
   * - Unit share at trim codes 0, 16 and 31
     - 0.062437, 0.062412, 0.062397
     - 0.062400, 0.062378, 0.062365
     - 0.062436, 0.062402, 0.062387
   * - unit_slope, unit_curvature
     - -0.00147, 0.00134
     - -0.00126, 0.00110
     - -0.00177, 0.00291
   * - relative_conductance
     - 0.00078 /V
     - 0.00066 /V
     - 0.00085 /V
   * - Unit σ(I)/I
     - 1.40 %
     - 1.57 %
     - 1.22 %
   * - Wall time of the bench, shared with other runs on the machine
     - 164 s
     - 254 s
     - 42 s

The trim gain's fit lies within 0.0043 % of the block run at every code and corner (gain_residual_pct, the largest over the 32 codes).

With bias_amp holding the stack's drain at the units' level, the share moves by 0.065, 0.055 and 0.079 % from trim code 0 to 31 at tt, slow and fast. In the run of commit 2f52143, before bias_amp, it fell by 2.1 % at the fast corner, where the stack's cascode ran linear (Design review, R14), and one share for every code would have been 1.34 % low at code 0 and 0.77 % high at 31 there. The quadratic is kept, and the cases at trim codes 7 and 26 now agree within 0.01 %.

The worst case at every corner is IOUT at 0.3 V, where the model sinks too much. Its conductance is linear and fitted between IOUT of 1.0 and 0.6 V. Taken from the errors of the same runs, the macro falls by 0.16, 0.14 and 0.21 % from 0.6 V to 0.3 V at tt, slow and fast, about seven times what the model's relative conductance gives, as the unit cascode nears the edge of saturation there. The error is well inside the 1 % of model_agreement, and a model used near the bottom of the output range should be read with it in mind.

Every operating point of the macro at -20 °C needs gmin stepping, which makes the slow bench the longest. In the run of commit 2f52143 the bench took 17 s, 78 s and 21 s on an otherwise idle machine.

The model agrees at the fit point because its group currents are measured on the same extracted array with bias_gen at the trim mirror's own current. Note that a slip in the V-to-I or the trim mirror moves the block runs and the macro alike, so the function and trim rows catch it, not model_agreement. The model_dnl row holds the model's own |DNL| to the specification's 0.6 LSB at every corner, so that a wrong unit count in a group fails on the model as well (fault binary_unit_swap).
