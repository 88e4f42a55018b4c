# after the final report (routed, extracted): worst slack of each path group at each corner
set rpt $::env(REPORTS_DIR)/6_corner_slack.rpt
set f [open $rpt w]
close $f
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set f [open $rpt a]
    puts $f "corner $corner path_delay $delay"
    close $f
    report_checks -path_delay $delay -scenes $corner -format slack_only >> $rpt
  }
}
