source [file join [file dirname [info script]] output_drivers.tcl]
output_drivers

# worst slack of each corner, recovery and removal included
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [format %.4f [worst_slack -corner $corner -max]]"
  puts $report "$corner hold [format %.4f [worst_slack -corner $corner -min]]"
}
close $report

# worst paths of each corner
set paths $::env(REPORTS_DIR)/6_corner_paths.rpt
file delete $paths
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    report_checks -corner $corner -path_delay $side -group_path_count 3 \
      -fields {slew cap fanout} -format full_clock_expanded >> $paths
  }
}
