# ---------------------------------------------------------------------------
# flow_figures.tcl  slack and violation figures of the routed sequencer
# ---------------------------------------------------------------------------
package require json

namespace eval flow_figures {
    variable corners {slow fast}
    variable checks  {setup hold}
    variable run     {ihp-sg13g2 shelt_sequencer base}
}

proc flow_figures::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Worst slack of each corner and check, from the report of corner_slack.tcl
proc flow_figures::slack {path} {
    variable corners
    variable checks
    set corner ""
    set check  ""
    set worst  [dict create]
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [regexp {^-+$} $line] || [regexp {^Group\s+Slack$} $line]} {
            continue
        }
        if {[regexp {^Corner: (\S+)$} $line -> corner]} {
            set check ""
            continue
        }
        if {[regexp {^Check: (\S+)$} $line -> check]} {
            if {$corner ni $corners || $check ni $checks} {
                error "$path line $number: corner '$corner' or check '$check' is unknown"
            }
            if {[dict exists $worst $corner $check]} {
                error "$path line $number: $check at $corner is reported twice"
            }
            dict set worst $corner $check {}
            continue
        }
        if {[regexp {^\S+\s+(-?[0-9]+\.[0-9]+)$} $line -> value] && $check ne ""} {
            set previous [dict get $worst $corner $check]
            if {$previous eq "" || $value < $previous} {
                dict set worst $corner $check $value
            }
            continue
        }
        error "$path line $number: cannot read '$line'"
    }
    foreach corner $corners {
        foreach check $checks {
            if {![dict exists $worst $corner $check] || [dict get $worst $corner $check] eq ""} {
                error "$path holds no $check slack at $corner"
            }
        }
    }
    return $worst
}

# A count from a metrics file of the flow
proc flow_figures::count {metrics path key} {
    if {![dict exists $metrics $key]} {
        error "$path has no $key"
    }
    set value [dict get $metrics $key]
    if {![string is integer -strict $value] || $value < 0} {
        error "$path gives $key as '$value', not a count"
    }
    return $value
}

proc flow_figures::metrics {path} {
    set text [read_text $path]
    if {[catch {json::json2dict $text} metrics]} {
        error "$path is not readable JSON: $metrics"
    }
    return $metrics
}

# Routing DRC markers and antenna nets after detailed routing, and slew,
# capacitance and fanout violations at the finish
proc flow_figures::violations {route_path finish_path} {
    set route  [metrics $route_path]
    set finish [metrics $finish_path]
    set total 0
    foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
        incr total [count $route $route_path $key]
    }
    foreach key {finish__timing__drv__max_slew finish__timing__drv__max_cap finish__timing__drv__max_fanout} {
        incr total [count $finish $finish_path $key]
    }
    return $total
}

proc flow_figures::figures {slack_path route_path finish_path} {
    set worst [slack $slack_path]
    set lines {}
    foreach corner {slow fast} {
        lappend lines "setup_slack_${corner}_ns = [dict get $worst $corner setup]"
    }
    foreach corner {slow fast} {
        lappend lines "hold_slack_${corner}_ns = [dict get $worst $corner hold]"
    }
    lappend lines "violations = [violations $route_path $finish_path]"
    return $lines
}

proc flow_figures::main {argv} {
    variable run
    if {[llength $argv] != 1} {
        error "usage: tclsh flow/flow_figures.tcl WORK_FOLDER"
    }
    set work [lindex $argv 0]
    set reports [file join $work reports {*}$run]
    set logs    [file join $work logs {*}$run]
    puts [join [figures [file join $reports 6_corner_slack.rpt] \
                        [file join $logs 5_2_route.json] \
                        [file join $logs 6_report.json]] \n]
}

if {[info exists argv0] && [file tail $argv0] eq "flow_figures.tcl"} {
    if {[catch {flow_figures::main $argv} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
