Behavioural model
=================

model/baysteer.va is a static Verilog-A model of the macro for OpenVAF. Its pins are those of the SPICE level ``baysteer``, so the decoder's registered lines T14 to T0 and B3 to B0 are its code pins. ``make all`` compiles it to build/model/baysteer.osdi, which ngspice loads with ``pre_osdi`` in a control block ahead of the circuit, or through the ``osdi`` key of [spice] in signoff/baysteer.toml.

The reference current is the transconductance times V(VREF). The trim gain is a fixed part plus one weight for each switched group of the trim mirror that is on (TRIM1 and TRIM0, and the seven thermometer segments that TRIM[4:2] turns on, segment k while the value of TRIM[4:2] exceeds k), and the unit current is I_REF times that gain times the unit's share of I_T. The share is not constant over the trim codes, because the units and the reference stack do not track exactly as I_T changes, so it is taken as unit × (1 + unit_slope × x + unit_curvature × x²), with x = gain / gain_nominal − 1. Group k of n_k units (16 for T14 to T0, and 8, 4, 2 and 1 for B3 to B0) carries n_k times the unit current times (1 + error_k). IOUT sinks the sum of the groups whose lines are high, and IDUMP sinks the others and the dump unit. Both currents are scaled by 1 + relative_conductance × (V − vref_out), with V the voltage of the pin against VSS.

A pin counts as high through a tanh about half of V(VDD) with a width of 20 mV, because OpenVAF is continuous in time only. The model draws no current from VDD, VREF or the digital pins, and it has no dynamics.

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

Block runs
----------

The model bench (``signoff sim signoff/baysteer.toml model --corner CORNER``, benches/model.py) simulates the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at the corner of the run, with source_array extracted (capacitance only) and the other blocks from their schematics:

- vtoi with the trim mirror and bias_gen as its load, with VREF at 0.25 V through 10 kΩ and the trim pins through 1 kΩ. I_REF is the drain current of the follower, and I_T and I_CAS are read through 0 V sources at each of the 32 trim codes.
- source_array with its 20 switch cells, its reference stack fed from bench current sources. Every select line is high, IDUMP is held at VDD, and each group is read through a 0 V source between its drain and its switch. One deck runs four operating points in turn with ``alter``: the code-16 I_T and I_CAS of the first run with IOUT at 0.6 V and at 1.0 V, then the code-0 and code-31 currents with IOUT at 0.6 V.
- 256 separate unit_cell instances on a bias_gen fed at the code-16 currents, each drain held at 0.6 V, with the kit's statistical sg13_lv models and the header's seed. σ(I)/I of the unit is the sample standard deviation over the mean.

The share at a trim code is the sum of the 20 group currents over 256 times that code's I_T. The trim mirror at codes 0, 1, 2 and every multiple of 4, the unit share at codes 0, 16 and 31 and the conductance between 1.0 V and 0.6 V are therefore the only points that set parameters. The bench current sources stand where the trim mirror's outputs meet bias_gen, and a regulated reference stack changes only the bias ports, the node that I_T enters and the amplifier's instance, which are kept together at the head of benches/model.py.

Comparison with the transistors
-------------------------------

The whole macro on transistors is run in the deck of the trimmed bench (benches/trimmed.py), one operating point after another with ``alter`` on the trim pins, the decoder lines and the IOUT source. None of these runs sets a parameter:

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

The model deck holds one instance of the model for each case with static trim and code pins, and one more whose code is swept over every code at trim code 16. Each case's error is the model's IOUT current over the transistors' less one, with its sign. model.fs_error_pct is the largest |error| of the cases away from the fit point, and fs_error_signed_pct is that case's error with its sign. The fit point is printed apart, since it checks only that the bench's bias feed reproduces the macro. The bench also prints both full scales at the fit point (256/255 of the current at code 255), the model's largest |DNL| and |INL| over every code with an endpoint fit (model.dnl_lsb, model.inl_lsb), the unit's σ(I)/I, the shares and the parameters. It writes them, with the block currents, to model.json in its run folder, where the model records read them. Currents are echoed to six digits, so the case errors are resolved to about 0.001 %.

Results
-------

``signoff sim signoff/baysteer.toml model --corner CORNER``, run by ``make model-records`` on 2026-12-26 at commit a4db69a (the circuit of the CI run behind the README's Results), with bias_amp, the switch drive, the dump cascode and the thermometer-coded trim bits in the macro. The transistor figures are from the schematic with source_array extracted (capacitance only), the parameters from the block runs of the same run. The errors below are the bench's, with their sign.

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
   * - model.dnl_lsb (model_dnl, at most 0.6 LSB)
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
