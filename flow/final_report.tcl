# Worst slack of each corner
set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $slack_report w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set stream [open $slack_report a]
    puts $stream "\n=========================================================================="
    puts $stream "$corner report_checks -path_delay $delay"
    puts $stream "--------------------------------------------------------------------------"
    close $stream
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $slack_report
  }
}

# Leakage at the fast corner
set power_report $::env(REPORTS_DIR)/6_fast_power.rpt
set stream [open $power_report w]
puts $stream "liberty $::env(FAST_LIB_FILES)"
close $stream
report_power -scene fast -digits 5 >> $power_report
