# worst path of each group at each corner, on the extracted parasitics
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -corner $corner -path_delay $delay -digits 3 -fields {slew cap} >> $report
  }
}
