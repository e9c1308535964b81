# ============================================================================
# corner_slack.tcl  worst slack of the routed sequencer at each corner
# ============================================================================
set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report_file w]

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set channel [open $report_file a]
    puts $channel "corner $corner $delay"
    close $channel
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $report_file
  }
}
