# one Liberty corner a session, so no latency is mixed across corners
set corner $::env(TIMING_CORNER)
set results $::env(TIMING_RESULTS)
set rc_factor $::env(TIMING_RC_FACTOR)

foreach lib $::env(TIMING_LIB_FILES) {
    read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# parasitics from the routed wires, scaled to the corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RC_RULES)
adjust_rc -res_factor $rc_factor -cc_factor $rc_factor -gndc_factor $rc_factor
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
    + [sta::max_fanout_violation_count]}]

puts "timing.$corner.setup_ns = [format %.4f [sta::time_sta_ui $setup]]"
puts "timing.$corner.hold_ns = [format %.4f [sta::time_sta_ui $hold]]"
puts "timing.$corner.electrical_violations = $electrical"
