# one Liberty corner a session, so no latency is mixed across corners
set corner $::env(REPORT_CORNER)
set results $::env(REPORT_RESULTS)

foreach lib $::env(REPORT_LIB_FILES) {
    read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
    + [sta::max_fanout_violation_count]}]
puts "setup_ns = [format %.4f $setup]"
puts "hold_ns = [format %.4f $hold]"
puts "electrical_violations = $electrical"

# antennas and size
puts "antenna_violations = [check_antennas]"

set block [ord::get_db_block]
set dbu [expr {double([$block getDbUnitsPerMicron])}]
set core [$block getCoreArea]
set core_area [expr {[$core dx] * [$core dy] / ($dbu * $dbu)}]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} continue
    incr cells
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / ($dbu * $dbu)}]
}
puts "cells = $cells"
puts "cell_area_um2 = [format %.1f $cell_area]"
puts "core_area_um2 = [format %.1f $core_area]"
puts "utilisation_pct = [format %.1f [expr {100 * $cell_area / $core_area}]]"
