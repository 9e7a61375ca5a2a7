# Timing of the routed logic at each corner

# Write the worst slacks of each corner, then the electrical violations, then the paths
# This runs after the flow's final report, with its extracted parasitics read.
set path $::env(REPORTS_DIR)/dwa_corners.rpt
set report [open $path w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $report "corner $corner setup_slack_ns [format %.4f [expr {[sta::worst_slack_scene $scene max] * 1e9}]]"
  puts $report "corner $corner hold_slack_ns [format %.4f [expr {[sta::worst_slack_scene $scene min] * 1e9}]]"
}
puts $report "max_slew_violations [sta::max_slew_violation_count]"
puts $report "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $report "max_fanout_violations [sta::max_fanout_violation_count]"
close $report

# Append the worst paths of each corner
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -fields {slew cap} -digits 3 >> $path
  report_checks -path_delay min -scenes $corner -fields {slew cap} -digits 3 >> $path
  report_check_types -scenes $corner -max_slew -max_capacitance -max_fanout -violators >> $path
}
puts "Corner timing written to $path"
