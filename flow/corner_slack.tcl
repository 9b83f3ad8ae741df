# ---------------------------------------------------------------------------
# corner_slack.tcl  worst slack of each corner after extraction
# ---------------------------------------------------------------------------
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set channel [open $report w]
close $channel

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set channel [open $report a]
        puts $channel "Corner: $corner"
        puts $channel "Check: $check"
        close $channel
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
    }
}
