# Slack and electrical checks of each corner

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $report

# worst setup at slow and worst hold at fast, by path group
set file [open $report w]
puts $file "setup slack, slow corner"
close $file
report_checks -path_delay max -scenes slow -format slack_only -digits 4 >> $report
set file [open $report a]
puts $file "hold slack, fast corner"
close $file
report_checks -path_delay min -scenes fast -format slack_only -digits 4 >> $report

# worst paths behind them, with the derated delays
set file [open $report a]
puts $file "worst paths"
close $file
report_checks -path_delay max -scenes slow -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -scenes fast -format full_clock_expanded -digits 4 >> $report

# slew, capacitance and fanout limits at both corners
foreach corner $::env(CORNERS) {
  report_check_types -scenes $corner -max_slew -max_capacitance -max_fanout -violators >> $report
}
