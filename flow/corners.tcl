# Worst slack of each timing corner

set report $::env(REPORTS_DIR)/6_corners.rpt
close [open $report w]

proc add_heading { report text } {
  set channel [open $report a]
  puts $channel $text
  close $channel
}

# Tabulate each path group's slack, setup then hold, on the routed parasitics
foreach corner $::env(CORNERS) {
  add_heading $report "corner $corner setup"
  report_checks -path_delay max -corner $corner -format slack_only -digits 4 >> $report
  add_heading $report "corner $corner hold"
  report_checks -path_delay min -corner $corner -format slack_only -digits 4 >> $report
}
