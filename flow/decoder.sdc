current_design decoder

# CLK updates at up to 3.3 MHz and is timed at 10 MHz, three times that. The flow
# takes ABC's clock period from this line by a text match on 'set clk_period', so
# keep the name and a literal value.
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# late 1.05, early 0.95 on cells and nets
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# CODE and the release of RST_N come from logic outside the macro on the same
# edge and may take a third of the period. Hold and removal are checked with no
# outside delay at all.
set inputs [list [get_ports code*] [get_ports rst_n]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max [expr {$clk_period / 3}] $inputs
set_input_delay -clock clk -min 0 $inputs

# each line drives one sg13g2_buf_2 (2.6 fF) over about 30 um of Metal2 (5 fF).
# The buffers, switches and IOUT must settle in the second half of the period.
set outputs [all_outputs]
set_load -pin_load 0.0026 $outputs
set_load -wire_load 0.005 $outputs
set_output_delay -clock clk -max [expr {$clk_period / 2}] $outputs
set_output_delay -clock clk -min 0 $outputs

set_max_fanout 8 [current_design]
