Decoder verification and place and route
========================================

The decoder (rtl/decoder.sv) turns CODE[7:4] into a 15-line thermometer code and passes CODE[3:0] through as the four binary lines. Thermometer line k is high when CODE[7:4] is greater than k. All 19 outputs come from flip-flops on the rising edge of CLK, and an asynchronous active-low reset clears them to code 0.

.. list-table::
   :header-rows: 1

   * - Port
     - Macro pin
     - Direction
     - Function
   * - clk
     - CLK
     - input
     - rising edge, up to 3.3 MHz
   * - rst_n
     - RST_N
     - input
     - asynchronous reset to code 0, active low
   * - code[7:0]
     - CODE[7:0]
     - input
     - DAC code
   * - therm[14:0]
     - T14 to T0
     - output
     - registered thermometer lines of the 15 segments
   * - bin[3:0]
     - B3 to B0
     - output
     - registered lines of the 8, 4, 2 and 1 unit groups

Self-checking testbench
-----------------------

benches/decoder_tb.sv places the decoder beside a reference model that builds the thermometer code by shifting ones in, so a slip in the comparison of the design cannot repeat itself in the reference. The reference is registered on the same clock and cleared by the same reset. The clock runs at 303 ns (3.3 MHz), every new code is applied a quarter period after a rising edge, and the outputs are compared with the reference 1 ns after each rising edge. The sequence is:

1. every code from 0 to 255 and back down to 0,
2. 2,000 codes from ``$random`` with seed 1, with 40 reset pulses spread among them,
3. one reset pulse that starts and ends between two edges, followed by two clocked cycles.

The command bench ``logic`` (benches/logic.sh) compiles the testbench with ``iverilog -g2012`` into the run folder and runs it with ``vvp``. The bench fails when the compile fails, when ``vvp`` exits non-zero, or when any of the figures below is missing from the output.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - logic.failures
     - compared cycles and reset checks whose outputs differ from the reference, unknown bits included
     - logic_bench
   * - logic.vectors
     - clocked cycles compared with the reference
     - logic_vectors
   * - logic.reset_unknowns
     - unknown (X or Z) output bits seen at any reset check or compared cycle
     - logic_reset
   * - logic.reset_checks
     - reset checks made, for information
     -

Reset test
----------

The run starts with RST_N and CODE unknown and the clock low. RST_N is asserted at 5 ns, and the outputs must be exactly code 0 with no unknown bit 76 ns later, before the first clock edge, and again after that edge. Each later pulse is asserted at a random time 5 to 200 ns after a rising edge and is held over zero to three edges while CODE keeps changing. The outputs are checked 1 ns after the assertion, 1 ns after every edge in reset, and 1 ns after the release, which falls at least 10 ns ahead of the next edge. A flip-flop that is reset only on the clock, or one that is left out of the reset, leaves unknown bits at the first check, so logic_reset fails.

Place and route
---------------

flow/run.sh runs the stock OpenROAD flow at $FLOW_HOME (``make finish``, platform ihp-sg13g2) with flow/config.mk and NUM_CORES=2, in a fresh work tree under build/flow. It is the command bench ``flow``. The settings that differ from the platform are:

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - CORNERS
     - slow fast (sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C)
     - the platform repairs timing at the typical Liberty alone otherwise
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - hold repair with some margin at both corners
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 30 %, 0.6
     - the platform grid needs a core of about 54 um or wider for its TopMetal2 straps
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the Liberty fanout limit of 8 holds on the clock tree too
   * - MAKE_TRACKS
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - FASTROUTE_TCL
     - layer adjustment 0.3
     - shorter routing
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - decap cells placed after routing are left out

The constraints in flow/decoder.sdc are:

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - clock clk
     - 100 ns (10 MHz, three times the fastest code update), uncertainty 0.2 ns for setup and 0.05 ns for hold
   * - derate
     - late 1.05, early 0.95, on cells and nets
   * - inputs (code, rst_n)
     - driven by sg13g2_buf_4, delay at most 33.3 ns (a third of the period) and at least 0
   * - outputs (therm, bin)
     - load 2.6 fF (one sg13g2_buf_2 input) plus 5 fF of wire, delay at most 50 ns (half the period) and at least 0
   * - fanout
     - at most 8

RST_N carries an input delay, so its release is timed for recovery and removal against CLK. The macro therefore expects RST_N to be released in step with CLK, while its assertion may come at any time.

Once the flow ends, flow/report.tcl is run in a new OpenROAD session for each corner, with that corner's Liberty alone, the routed design (6_final.odb), the SDC above and the flow's OpenRCX parasitics (6_final.spef). The kit's flow has one set of RCX rules, so both corners use nominal wire parasitics, and the 5 % derate is their only margin. Each session prints the worst setup and hold slack (recovery and removal included) and counts the slew, capacitance and fanout violations. flow.violations is the sum of the routing violations left in the flow's detailed-route report, the antenna violations of ``check_antennas`` on the final design, and the electrical violations at both corners.

Results
-------

The figures below come from ``signoff sim signoff/baysteer.toml logic --corner tt`` and ``signoff sim signoff/baysteer.toml flow --corner tt``, run on 2026-12-25 (the flow with the 100 ns clock). The logic figures are from the RTL. The flow figures are from the routed decoder with parasitics extracted from its routed wires. A flow run with the 303 ns clock took 45 s of wall time and 52 s of CPU time, and the run with the 100 ns clock took about a minute.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - logic.failures
     - 0
     - at most 0
   * - logic.vectors
     - 2,514
     - at least 256
   * - logic.reset_unknowns
     - 0 (137 reset checks)
     - at most 0
   * - flow.violations
     - 0 (routing 0, antenna 0, electrical 0)
     - at most 0
   * - flow.slack_slow_ns
     - 0.336 ns (hold, code[0] to bin[0]), setup 49.01 ns
     - at least 0
   * - flow.slack_fast_ns
     - 0.112 ns (hold, code[0] to bin[0]), setup 49.47 ns
     - at least 0
   * - cells (fillers left out)
     - 95
     -
   * - cell area
     - 1,640.2 um²
     -
   * - core area
     - 3,483.6 um²
     -
   * - utilisation
     - 47.1 %
     -

The routed decoder contains 19 sg13g2_dfrbpq_1, 24 logic gates, 33 sg13g2_buf_1 (port buffers and placement repair), 14 delay cells (sg13g2_dlygate4sd3_1) from hold repair, and a clock tree of five sg13g2_buf_2. The hold slack is the tightest figure at both corners, and the setup slack is about half the period, as the output budget leaves it.

The planted fault thermometer_off_by_one (tests/faults/) makes the comparison greater-or-equal. Applied to a copy of the project, it gave 2,360 failures, and ``signoff run signoff/baysteer.toml --only faults`` on 2026-12-25 reported it caught by spec:logic_bench.

Not covered
-----------

``make logic-routed`` runs the testbench on the routed netlist (6_final.v) with the kit's cell models. Icarus leaves out the cells' timing paths ("sorry: ifnone with an edge-sensitive path is not supported"), so the run has no delays. It gave 0 failures over 2,514 vectors with no unknown bit on 2026-12-25, and is not part of CI. The flow's own ``make lvs`` fails as installed and is not used. The routed decoder has not been through the kit's DRC or LVS, and it is not placed in a macro layout.
