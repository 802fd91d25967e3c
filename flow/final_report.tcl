# WORST SLACK BY CORNER
set report $::env(REPORTS_DIR)/6_corners.rpt
close [open $report w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set handle [open $report a]
    puts $handle "corner $corner $delay"
    close $handle
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}
