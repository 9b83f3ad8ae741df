# ---------------------------------------------------------------------------
# test_flow_figures.tcl  slack and violation figures of the routed sequencer
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow_figures.tcl]
source [file join $root tests check.tcl]
set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

# Known answer
# Slow setup and slow hold list their two groups in opposite orders, and the
# fast hold slack is negative.
set lines [flow_figures::figures [case flow_corner_slack.rpt] [case flow_route.json] [case flow_finish.json]]
check "five figures"        [expr {[llength $lines] == 5}]
check "setup slack, slow"   [expr {[lindex $lines 0] eq "setup_slack_slow_ns = 78.7527"}]
check "setup slack, fast"   [expr {[lindex $lines 1] eq "setup_slack_fast_ns = 79.5085"}]
check "hold slack, slow"    [expr {[lindex $lines 2] eq "hold_slack_slow_ns = 0.1863"}]
check "hold slack, fast"    [expr {[lindex $lines 3] eq "hold_slack_fast_ns = -0.0836"}]
check "violations summed"   [expr {[lindex $lines 4] eq "violations = 36"}]

# Faulty inputs
fails "garbled slack"       {flow_figures::slack [case flow_corner_slack_garbled.rpt]} "*line 19: cannot read 'clk*79.5O85'"
fails "missing hold table"  {flow_figures::slack [case flow_corner_slack_no_hold.rpt]} "*holds no hold slack at fast"
fails "missing report"      {flow_figures::slack [case no_such_report.rpt]} "cannot read *no_such_report.rpt"
fails "missing metric"      {flow_figures::violations [case flow_route_no_antenna.json] [case flow_finish.json]} "*has no detailedroute__antenna__violating__nets"
fails "fractional count"    {flow_figures::violations [case flow_route.json] [case flow_finish_fraction.json]} "*gives finish__timing__drv__max_slew as '0.5', not a count"
fails "report is not JSON"  {flow_figures::violations [case flow_corner_slack.rpt] [case flow_finish.json]} "*is not readable JSON*"
set twice [scratch twice.rpt "Corner: slow\nCheck: setup\nclk 1.0\nCorner: slow\nCheck: setup\nclk 2.0\n"]
fails "check given twice"   {flow_figures::slack $twice} "*setup at slow is reported twice"
set typical [scratch typical.rpt "Corner: typ\nCheck: setup\nclk 1.0\n"]
fails "unknown corner"      {flow_figures::slack $typical} "*corner 'typ' or check 'setup' is unknown"
set headless [scratch headless.rpt "clk 1.0\n"]
fails "row before a check"  {flow_figures::slack $headless} "*line 1: cannot read 'clk 1.0'"

# The script as the flow bench runs it
set work [file dirname [scratch work/reports/ihp-sg13g2/shelt_sequencer/base/6_corner_slack.rpt ""]]
set work [file dirname [file dirname [file dirname [file dirname $work]]]]
file copy -force [case flow_corner_slack.rpt] [file join $work reports ihp-sg13g2 shelt_sequencer base 6_corner_slack.rpt]
file mkdir [file join $work logs ihp-sg13g2 shelt_sequencer base]
file copy [case flow_route.json] [file join $work logs ihp-sg13g2 shelt_sequencer base 5_2_route.json]
file copy [case flow_finish.json] [file join $work logs ihp-sg13g2 shelt_sequencer base 6_report.json]
set status [catch {exec tclsh [file join $root flow flow_figures.tcl] $work 2>@1} output]
check "script prints five figures" [expr {$status == 0 && [regexp -all -line {^[a-z_]+ = -?[0-9.]+$} $output] == 5}]
file delete [file join $work logs ihp-sg13g2 shelt_sequencer base 6_report.json]
set status [catch {exec tclsh [file join $root flow flow_figures.tcl] $work 2>@1} output]
check "script without its metrics exits 1" [expr {$status == 1 && [string match "flow: cannot read*6_report.json*" $output]}]

finish
