Behavioural model
=================

model/baysteer.va is a static Verilog-A model of the macro for OpenVAF. Its pins are those of the SPICE level ``baysteer``, so the decoder's registered lines T14 to T0 and B3 to B0 are its code pins. ``make all`` compiles it to build/model/baysteer.osdi, which ngspice loads with ``pre_osdi`` in a control block ahead of the circuit, or through the ``osdi`` key of [spice] in signoff/baysteer.toml.

The reference current is the transconductance times V(VREF). The trim gain is a fixed part plus one weight for each trim bit that is high, and the unit current is I_REF times that gain times the unit's share of I_T. Group k of n_k units (16 for T14 to T0, and 8, 4, 2 and 1 for B3 to B0) carries n_k times the unit current times (1 + error_k). IOUT sinks the sum of the groups whose lines are high, and IDUMP sinks the others and the dump unit. Both currents are scaled by 1 + relative_conductance × (V − vref_out), with V the voltage of the pin against VSS.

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
   * - gain_bit0 to gain_bit4
     -
     - added gain of each trim bit
     - trim mirror at codes 1, 2, 4, 8 and 16, less code 0
   * - unit
     -
     - unit current / I_T at trim code 16
     - sum of the 20 group currents (256 units) over 256 I_T
   * - error_t14 to error_t0, error_b3 to error_b0, error_dump
     -
     - relative error of each group against n_k units
     - each group's current through its switch
   * - relative_conductance
     - 1/V
     - slope of the full scale, as a share of it
     - IOUT at 0.6 V and 0.3 V with every group on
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
- source_array with its 20 switch cells, bias_gen fed from bench current sources at the code-16 I_T and I_CAS of the first run. Every select line is high, IDUMP is held at VDD, and each group is read through a 0 V source between its drain and its switch with IOUT at 0.6 V. IOUT is then moved to 0.3 V for the output conductance.
- 256 separate unit_cell instances on a bias_gen fed in the same way, each drain held at 0.6 V, with the kit's statistical sg13_lv models and the header's seed. σ(I)/I of the unit is the sample standard deviation over the mean.
- the whole macro on transistors at code 255 and trim code 16 with IOUT at 0.6 V, as in the trimmed bench. No parameter is taken from this run.
- the model with the fitted parameters at the same corner, at code 255 and then swept over every code.

The full scale is 256/255 of the current at code 255 on both sides. The bench prints the model's full scale against the transistors' (model.fs_error_pct, absolute, and fs_error_signed_pct), the model's largest |DNL| and |INL| over every code with an endpoint fit (model.dnl_lsb, model.inl_lsb), the unit's σ(I)/I and the parameters it used. It writes them, with the block currents, to model.json in its run folder, where the model records read them.

Results
-------

``signoff sim signoff/baysteer.toml model --corner CORNER`` on 2026-12-25. The transistor figures are from the schematic with source_array extracted (capacitance only), the others from the model.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, full scale
     - Model, full scale
     - model.fs_error_pct
     - model.dnl_lsb
     - Unit σ(I)/I
     - relative_conductance
     - Wall time
   * - tt
     - 102.901 µA
     - 102.900 µA
     - 0.001 %
     - 0.0054 LSB
     - 1.31 %
     - 0.0118 /V
     - 10 s
   * - slow
     - 114.541 µA
     - 114.542 µA
     - 0.0009 %
     - 0.0109 LSB
     - 1.48 %
     - 0.0062 /V
     - 22 s
   * - fast
     - 95.586 µA
     - 95.586 µA
     - 0.0001 %
     - 0.0016 LSB
     - 1.13 %
     - 0.0137 /V
     - 11 s

The trim gain's fit is exact at codes 0, 1, 2, 4, 8 and 16, and lies within 0.016 % of the block run at every code and corner. The model agrees so closely because its group currents are measured on the same extracted array with bias_gen at the trim mirror's own current. Note that a slip in the V-to-I or the trim mirror moves the block runs and the macro alike, so the function and trim rows catch it, not model_agreement. The model_dnl row holds the model's own |DNL| to the specification's 0.6 LSB at every corner, so that a wrong unit count in a group fails on the model as well (fault binary_unit_swap).
