# ---------------------------------------------------------------------------
# crossed.tcl  block figures at the crossed corners
# ---------------------------------------------------------------------------
# Usage:
#   tclsh scripts/crossed.tcl pairs CONFIG               bench and corner of each run
#   tclsh scripts/crossed.tcl report CONFIG RUNS OUT     the record of make crossed

namespace eval crossed {}

# ---------------------------------------------------------------------------
# Figures shown and their targets
# ---------------------------------------------------------------------------
# Each figure is followed by its targets: {min|max BOUND SOURCE} or
# {window LOW HIGH SOURCE}. A figure with no target is printed only.
# A figure that its bench prints more than once is judged on every value:
# a max on the highest, a min on the lowest, a window on the end nearer to
# its edge or beyond it.
# X in conveyor_dc sits on a PMOS diode that stands in for the compressor,
# so the level plan's X is judged on core_dc alone, and the core's gain on
# its ideal input sink is held to the whole transfer budget as a block
# target. The four gains name the points of core_dc, so a point that is not
# measured leaves its gain unprinted and fails the run.
set crossed::shown {
    te {
        veb_200n_v       {}
        veb_1u_v         {}
        veb_10u_v        {}
        veb_50u_v        {}
        log_dev_pct      {}
        vt_fit_mv        {}
        ec_log_pct       {{max 1 "block: element E and C currents"}}
        veb_int_iu_v     {}
        ec_int_pct       {{max 1 "block: element E and C currents"}}
    }
    core_dc {
        gain_200n        {}
        gain_1u          {}
        gain_10u         {}
        gain_50u         {}
        gain_err_pct     {{max 15 "block: core alone, the DC transfer budget"}}
        x_v              {{min 0.55 "block: level plan, X"}}
        state_headroom_v {{min 0.15 "block: level plan, V1 and V2"}}
        out_v            {{max 0.5 "block: level plan, OUT"}}
        idd_ua           {}
    }
    bias_dc {
        iu_ua            {}
        vset_v           {{window 0.385 0.415 "block: VSET within 15 mV"}}
        vset_0c_v        {{window 0.385 0.415 "block: VSET within 15 mV"}}
        vset_85c_v       {{window 0.385 0.415 "block: VSET within 15 mV"}}
        vset_slope_40c_mv_k {}
        iu_supply_pct    {{max 1 "block: IU over 1.08 to 1.32 V"}}
        out_err_pct      {}
    }
    startup {
        settle_us        {{max 1.5 "limit startup"}}
        iu_ua            {}
        vset_v           {{window 0.385 0.415 "block: VSET within 15 mV"}}
        iu_peak_ua       {}
        vset_peak_v      {}
        idd_on_ua        {}
        idd_off_ua       {}
    }
    conveyor_dc {
        sense_err_mv     {{max 25 "limit sense_node, conveyor alone"}}
        x_min_v          {}
        cgg_min_v        {}
        cgg_max_v        {}
        x_gain_err_pct   {}
        idd_ua_10u       {}
    }
    seq_gates {
        ready_us         {{max 5 "limit wakeup_ready"}
                          {window 4.8 4.9 "block: READY on the 49th clock edge after PD falls"}}
        idd_off_ua       {{max 0.5 "block: power-down share of the sequencer"}}
        idd_on_ua        {}
    }
}

# Words printed beside a figure that has no target. The bias benches take
# their iu figures from IB_CORE, which the bias block builds from two units.
set crossed::notes {
    bias_dc {
        iu_ua            "IU, IB_CORE over its two units"
    }
    startup {
        iu_ua            "IB_CORE, two units of IU"
        iu_peak_ua       "IB_CORE, two units of IU"
    }
}

# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------
# Reads the corners and benches of a configuration written as tables of
# key = "string" or key = number. Any other line is an error.
proc crossed::read_config {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set corners {}
    set benches {}
    set table ""
    set entry {}
    set number 0
    foreach line [concat $lines {{[[end]]}}] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([a-z_.]+)\]\]?$} $line -> name]} {
            if {$table eq "corner"} {
                lappend corners $entry
            } elseif {$table eq "bench"} {
                lappend benches $entry
            }
            set table $name
            set entry {}
            continue
        }
        if {[regexp {^([A-Za-z_]+)\s*=\s*"([^"]*)"$} $line -> key value]
            || [regexp {^([A-Za-z_]+)\s*=\s*([-+0-9.eE]+)$} $line -> key value]} {
            dict set entry $key $value
            continue
        }
        error "$path line $number not read: $line"
    }

    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
    }
    foreach bench $benches {
        if {![dict exists $bench name]} {
            error "$path: a bench has no name"
        }
    }
    if {[llength $corners] == 0 || [llength $benches] == 0} {
        error "$path holds no corner or no bench"
    }
    return [list $corners $benches]
}

proc crossed::passives {corner} {
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
    if {$res eq $cap} {
        return "rppd and cap_cmim $res"
    }
    return "rppd $res, cap_cmim $cap"
}

# ---------------------------------------------------------------------------
# Reading one run
# ---------------------------------------------------------------------------
proc crossed::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
        || [string match -nocase *inf* $text]} {
        error "$what is '$text', not a number"
    }
    return $text
}

# A printed value: a number, or LOW..HIGH where the bench printed the name
# more than once. Returns {LOW HIGH}.
proc crossed::value_range {text what} {
    set ends [split [string map {.. \x01} $text] \x01]
    if {[llength $ends] == 1} {
        set value [crossed::number $text $what]
        return [list $value $value]
    }
    if {[llength $ends] != 2} {
        error "$what is '$text', not a number or a range"
    }
    lassign $ends low high
    crossed::number $low $what
    crossed::number $high $what
    if {$low > $high} {
        error "$what is '$text', a range that falls"
    }
    return [list $low $high]
}

# signoff sim prints "BENCH CORNER: name=value, name=value" and a closing
# "Not a sign-off." line, a value being LOW..HIGH for a name printed more
# than once. Any other line, a missing figure or a shown value that is not
# a number or a range of numbers makes the run fail. Returns a dict of
# {LOW HIGH} by name, for the wanted names only.
proc crossed::run_figures {text bench corner wanted} {
    set figures {}
    set found 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string match "Not a sign-off.*" $line]} {
            continue
        }
        set prefix "$bench $corner: "
        if {![string match "$prefix*" $line] || $found} {
            error "line not read: $line"
        }
        set found 1
        foreach pair [split [string range $line [string length $prefix] end] ","] {
            if {![regexp {^\s*([A-Za-z0-9_]+)=(\S+)\s*$} $pair -> name value]} {
                error "figure not read: '$pair'"
            }
            if {$name in $wanted} {
                if {[dict exists $figures $name]} {
                    error "$name printed twice in the summary"
                }
                dict set figures $name [crossed::value_range $value $name]
            }
        }
    }
    if {!$found} {
        error "no figures printed"
    }
    foreach name $wanted {
        if {![dict exists $figures $name]} {
            error "$name not printed"
        }
    }
    return $figures
}

# CPU seconds of one run from "wall user system" as /usr/bin/time writes it.
proc crossed::run_seconds {text} {
    set fields [regexp -all -inline {\S+} [lindex [split [string trim $text] "\n"] end]]
    if {[llength $fields] != 3} {
        error "time not read: $text"
    }
    lassign $fields wall user system
    foreach value $fields {
        crossed::number $value "time"
    }
    return [list $wall [expr {$user + $system}]]
}

# ---------------------------------------------------------------------------
# Judging
# ---------------------------------------------------------------------------
proc crossed::meets {value target} {
    switch -- [lindex $target 0] {
        max     { return [expr {$value <= [lindex $target 1]}] }
        min     { return [expr {$value >= [lindex $target 1]}] }
        window  { return [expr {$value >= [lindex $target 1] && $value <= [lindex $target 2]}] }
        default { error "unknown target kind [lindex $target 0]" }
    }
}

proc crossed::target_text {target} {
    switch -- [lindex $target 0] {
        max     { return "<= [lindex $target 1]" }
        min     { return ">= [lindex $target 1]" }
        window  { return "[lindex $target 1] to [lindex $target 2]" }
        default { error "unknown target kind [lindex $target 0]" }
    }
}

# The value of a range that a target judges: the highest for a max, the
# lowest for a min, and for a window the end with the smaller margin.
proc crossed::worst {range target} {
    lassign $range low high
    switch -- [lindex $target 0] {
        max     { return $high }
        min     { return $low }
        window  {
            set below [expr {$low - [lindex $target 1]}]
            set above [expr {[lindex $target 2] - $high}]
            return [expr {$below <= $above ? $low : $high}]
        }
        default { error "unknown target kind [lindex $target 0]" }
    }
}

# A value or range as the record prints it.
proc crossed::range_text {range} {
    lassign $range low high
    if {$low == $high} {
        return [format %.4g $low]
    }
    return "[format %.4g $low]..[format %.4g $high]"
}

# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------
proc crossed::read_text {path} {
    if {![file readable $path]} {
        error "[file tail $path] is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# One run: a dict with state ok or failed, its figures or its reason, and
# its time. The status file holds the exit code of signoff sim.
proc crossed::load_run {runs bench corner wanted} {
    set stem [file join $runs $bench.$corner]
    if {[catch {
        set status [string trim [crossed::read_text $stem.status]]
        set text [crossed::read_text $stem.out]
        lassign [crossed::run_seconds [crossed::read_text $stem.time]] wall cpu
    } message]} {
        return [dict create state failed reason $message wall 0 cpu 0]
    }
    set run [dict create wall $wall cpu $cpu]
    if {$status ne "0"} {
        set last [lindex [split [string trim $text] "\n"] end]
        return [dict merge $run [dict create state failed reason "exit $status: $last"]]
    }
    if {[catch {crossed::run_figures $text $bench $corner $wanted} figures]} {
        return [dict merge $run [dict create state failed reason $figures]]
    }
    return [dict merge $run [dict create state ok figures $figures]]
}

# Rows of cells as columns: the first two left at 20 and 16 characters, the
# corners as wide as their widest cell, the source last.
proc crossed::table {rows corners} {
    set width 16
    foreach row $rows {
        foreach cell [lrange $row 2 [expr {1 + $corners}]] {
            set width [expr {max($width, [string length $cell])}]
        }
    }
    set lines {}
    foreach row $rows {
        set line [format "%-20s %-16s" [lindex $row 0] [lindex $row 1]]
        foreach cell [lrange $row 2 [expr {1 + $corners}]] {
            append line [format " %-*s" $width $cell]
        }
        set source [lindex $row end]
        if {[llength $row] > $corners + 2 && $source ne ""} {
            append line "  $source"
        }
        lappend lines [string trimright $line]
    }
    return $lines
}

proc crossed::report {config runs} {
    lassign [crossed::read_config $config] corners benches
    set names {}
    foreach corner $corners {
        lappend names [dict get $corner name]
    }

    set out {}
    lappend out "# runs/crossed.txt: generated by make crossed (scripts/crossed.tcl); every figure is from the schematic (signoff sim, ngspice, IHP SG13G2 models)"
    set commit [string trim [crossed::read_text [file join $runs commit]]]
    if {$commit eq ""} {
        error "commit is empty"
    }
    lappend out "Design at commit $commit."
    lappend out "A figure that a bench prints more than once is shown as its range, or,"
    lappend out "where it has a target, as its worst value: the highest against a max,"
    lappend out "the lowest against a min, the end nearer the edge of a window."
    lappend out ""
    lappend out "Corners of $config:"
    lappend out [format "  %-16s %-7s %-6s %-6s %s" corner process vdd temp passives]
    foreach corner $corners {
        lappend out [format "  %-16s %-7s %-6s %-6s %s" [dict get $corner name] \
            [dict get $corner process] "[dict get $corner vdd] V" "[dict get $corner temp] C" \
            [crossed::passives $corner]]
    }

    set missed {}
    set failed {}
    set cpu_total 0.0
    set runs_total 0
    foreach bench $benches {
        set bench [dict get $bench name]
        if {![dict exists $crossed::shown $bench]} {
            error "no figures are listed for bench $bench"
        }
        set listing [dict get $crossed::shown $bench]
        set wanted [dict keys $listing]

        # every run of the bench
        set loaded {}
        set cpu_bench 0.0
        foreach corner $names {
            set run [crossed::load_run $runs $bench $corner $wanted]
            dict set loaded $corner $run
            set cpu_bench [expr {$cpu_bench + [dict get $run cpu]}]
            incr runs_total
            if {[dict get $run state] ne "ok"} {
                lappend failed "$bench at $corner: [dict get $run reason]"
            }
        }
        set cpu_total [expr {$cpu_total + $cpu_bench}]

        lappend out ""
        lappend out "== $bench ([format %.0f $cpu_bench] CPU s for [llength $names] runs)"
        set rows [list [concat figure target $names [list ""]]]
        foreach {name targets} $listing {
            if {[llength $targets] == 0} {
                set targets {{}}
            }
            foreach target $targets {
                set text [expr {$target eq "" ? "" : [crossed::target_text $target]}]
                set row [list $name $text]
                foreach corner $names {
                    set run [dict get $loaded $corner]
                    if {[dict get $run state] ne "ok"} {
                        lappend row failed
                        continue
                    }
                    set range [dict get $run figures $name]
                    if {$target eq ""} {
                        lappend row [crossed::range_text $range]
                        continue
                    }
                    set value [crossed::worst $range $target]
                    set cell [format %.4g $value]
                    if {[crossed::meets $value $target]} {
                        append cell " met"
                    } else {
                        append cell " missed"
                        lappend missed "$bench $name at $corner: [format %.4g $value] against $text ([lindex $target end])"
                    }
                    lappend row $cell
                }
                if {$target ne ""} {
                    lappend row [lindex $target end]
                } elseif {[dict exists $crossed::notes $bench $name]} {
                    lappend row [dict get $crossed::notes $bench $name]
                } else {
                    lappend row ""
                }
                lappend rows $row
            }
        }
        lappend out {*}[crossed::table $rows [llength $names]]
    }

    lappend out ""
    lappend out "Missed ([llength $missed]):"
    foreach line $missed {
        lappend out "  $line"
    }
    lappend out ""
    lappend out "Failed runs ([llength $failed] of $runs_total):"
    foreach line $failed {
        lappend out "  $line"
    }

    lappend out ""
    set start [string trim [crossed::read_text [file join $runs start]]]
    set stop  [string trim [crossed::read_text [file join $runs stop]]]
    crossed::number $start "start time"
    crossed::number $stop "stop time"
    lappend out [format "Run time: %d s wall, %.0f CPU s (signoff sim and ngspice, user and system)" \
        [expr {$stop - $start}] $cpu_total]
    return [list [join $out "\n"] [llength $failed]]
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
if {[info exists argv0] && [file tail $argv0] eq "crossed.tcl"} {
    set command [lindex $argv 0]
    if {[catch {
        switch -- $command {
            pairs {
                if {[llength $argv] != 2} {
                    error "usage: crossed.tcl pairs CONFIG"
                }
                lassign [crossed::read_config [lindex $argv 1]] corners benches
                foreach bench $benches {
                    foreach corner $corners {
                        puts "[dict get $bench name] [dict get $corner name]"
                    }
                }
                set failures 0
            }
            report {
                if {[llength $argv] != 4} {
                    error "usage: crossed.tcl report CONFIG RUNS OUT"
                }
                lassign [crossed::report [lindex $argv 1] [lindex $argv 2]] text failures
                set channel [open [lindex $argv 3] w]
                puts $channel $text
                close $channel
            }
            default {
                error "usage: crossed.tcl pairs|report ..."
            }
        }
    } message]} {
        puts stderr "crossed: $message"
        exit 1
    }
    exit [expr {$failures > 0}]
}
