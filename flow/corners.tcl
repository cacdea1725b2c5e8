# Slack of each corner after routing

# Report each corner alone, because the flow's own metrics give only the worst over both.
# Every path group is listed (wclk for setup and hold, asynchronous for recovery and removal).
set report $::env(REPORTS_DIR)/6_corners.rpt
set handle [open $report w]
close $handle
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set handle [open $report a]
    puts $handle "corner $corner $check"
    close $handle
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}

# List the worst setup paths of the slow corner, one for each end point
report_checks -path_delay max -scenes slow -group_path_count 10 -endpoint_path_count 1 \
  -fields {slew cap fanout} -digits 3 > $::env(REPORTS_DIR)/6_slow_paths.rpt
