# ---------------------------------------------------------------------------
# loop_post.tcl  phase margins of every loop table of the loop bench
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/loop_post.tcl DIR COUNT
# Reads every DIR/loop_*.dat, prints the margin of each and pm_min_deg, the
# lowest. Exits 1 if the number of tables is not COUNT or any table fails.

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

if {[info exists argv0] && [file tail $argv0] eq "loop_post.tcl"} {
    if {[llength $argv] != 2 || ![string is integer -strict [lindex $argv 1]]} {
        puts stderr "usage: loop_post.tcl DIR COUNT"
        exit 1
    }
    lassign $argv folder count
    set tables [lsort [glob -nocomplain -directory $folder loop_*.dat]]
    if {[llength $tables] != $count} {
        puts stderr "loop_post: [llength $tables] loop tables in $folder, expected $count"
        exit 1
    }
    set margins {}
    if {[catch {
        foreach table $tables {
            set name [file rootname [file tail $table]]
            lassign [acfigures::phase_margin [acfigures::read_table $table]] margin crossing
            puts "[string range $name 5 end]_pm_deg = $margin"
            puts "[string range $name 5 end]_ugf_mhz = [expr {$crossing / 1e6}]"
            lappend margins $name $margin
        }
        lassign [loop_post::lowest $margins] worst value
    } message]} {
        puts stderr "loop_post: $message"
        exit 1
    }
    puts "pm_min_deg = $value"
    puts stderr "lowest margin: [string range $worst 5 end]"
}
