# worst slack of each corner, max and min delay, on the extracted final layout
set report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $report w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set stream [open $report a]
    puts $stream "corner $corner $delay"
    close $stream
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 3 >> $report
  }
}
