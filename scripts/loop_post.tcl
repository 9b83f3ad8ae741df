# ---------------------------------------------------------------------------
# loop_post.tcl  phase margins of every loop table of the loop bench
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/loop_post.tcl DIR COUNT
# Reads every DIR/loop_*.dat, prints the margin of each and pm_min_deg, the
# lowest. Exits 1 if the number of tables is not COUNT or any table fails.
# scripts/loop_bench.tcl calls the same report.

source [file join [file dirname [file normalize [info script]]] acfigures.tcl]

namespace eval loop_post {}

proc loop_post::lowest {margins} {
    if {![llength $margins]} {
        error "no margins"
    }
    set low {}
    foreach {name value} $margins {
        if {![string is double -strict $value]} {
            error "bad margin $value for $name"
        }
        if {$low eq "" || $value < [lindex $low 1]} {
            set low [list $name $value]
        }
    }
    return $low
}

# Figure lines of every loop table in folder, the lowest margin last, and
# the name of its table; count tables must be there
proc loop_post::report {folder count} {
    set tables [lsort [glob -nocomplain -directory $folder loop_*_*.dat]]
    if {[llength $tables] != $count} {
        error "[llength $tables] loop tables in $folder, expected $count"
    }
    set lines {}
    set margins {}
    foreach table $tables {
        set name [string range [file rootname [file tail $table]] 5 end]
        lassign [acfigures::phase_margin [acfigures::read_table $table]] margin crossing
        lappend lines "${name}_pm_deg = $margin" "${name}_ugf_mhz = [expr {$crossing / 1e6}]"
        lappend margins $name $margin
    }
    lassign [loop_post::lowest $margins] worst value
    lappend lines "pm_min_deg = $value"
    return [list $lines $worst]
}

# Largest difference between two operating-point rows of equal length, in
# volts; a missing or garbled value fails
proc loop_post::largest_difference {first second} {
    if {[llength $first] != [llength $second] || ![llength $first]} {
        error "rows of [llength $first] and [llength $second] values"
    }
    set largest 0.0
    foreach a $first b $second {
        foreach value [list $a $b] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "'$value' is not a voltage"
            }
        }
        set largest [expr {max($largest, abs($a - $b))}]
    }
    return $largest
}

if {[info exists argv0] && [file tail $argv0] eq "loop_post.tcl"} {
    if {[llength $argv] != 2 || ![string is integer -strict [lindex $argv 1]]} {
        puts stderr "usage: loop_post.tcl DIR COUNT"
        exit 1
    }
    if {[catch {loop_post::report {*}$argv} result]} {
        puts stderr "loop_post: $result"
        exit 1
    }
    lassign $result lines worst
    puts [join $lines \n]
    puts stderr "lowest margin: $worst"
}
