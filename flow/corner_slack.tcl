# ---------------------------------------------------------------------------
# corner_slack.tcl  worst slack of each corner after extraction
# ---------------------------------------------------------------------------
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set channel [open $report w]
close $channel

foreach corner $::env(CORNERS) {
    set channel [open $report a]
    puts $channel "Corner: $corner"
    close $channel
    report_checks -path_delay max -scenes $corner -format slack_only -digits 4 >> $report
    report_checks -path_delay min -scenes $corner -format slack_only -digits 4 >> $report
}
