# Decoder slack at each corner

# Write the worst slack of each path group at each corner, since the stock report gives the worst of both
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $report
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set title "finish report_checks -path_delay $delay -scenes $corner -format slack_only"
    set file [open $report a]
    puts $file "\n=========================================================================="
    puts $file $title
    puts $file "--------------------------------------------------------------------------"
    close $file
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}
