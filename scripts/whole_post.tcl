# ---------------------------------------------------------------------------
# whole_post.tcl  in-band gain error of the whole-circuit run
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/whole_post.tcl DIR
# Fits the 100 kHz tone in DIR/whole_iout.dat over one period that starts
# 2 us after the tone, once the filter's onset has decayed, and compares
# its amplitude with twice the 5 uA input tone. Reads the bias lines in
# DIR/whole_lines.dat (wr_vecnames, v(NAME) columns) and prints
# NAME_settle_us, the time from PD falling until each line stays within 2 %
# of its value at the end of the run.

source [file join [file dirname [file normalize [info script]]] sinefit.tcl]
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
source [file join [file dirname [file normalize [info script]]] transient.tcl]

namespace eval whole_post {
    # fitted period of the tone, which starts at 14 us in benches/whole.sp
    variable window {16e-6 26e-6}
}

proc whole_post::gain_error {amplitude} {
    if {![string is double -strict $amplitude] || $amplitude <= 0} {
        error "bad amplitude $amplitude"
    }
    return [expr {100.0 * abs($amplitude / (2 * 5e-6) - 1)}]
}

# Settling time of every line column of a named table after start; the
# first column is the time scale. Returns a list of short name and seconds.
proc whole_post::line_settling {table start band} {
    set names [dict keys $table]
    if {[llength $names] < 2} {
        error "no line columns"
    }
    set times [dict get $table [lindex $names 0]]
    set result {}
    foreach name [lrange $names 1 end] {
        if {![regexp {^v\((?:.*\.)?([a-z0-9_]+)\)$} $name -> short]} {
            error "column $name is not a node voltage"
        }
        lappend result $short [transient::settle_time $times [dict get $table $name] $start $band]
    }
    return $result
}

if {[info exists argv0] && [file tail $argv0] eq "whole_post.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: whole_post.tcl DIR"
        exit 1
    }
    if {[catch {
        set samples [sinefit::read_samples [file join [lindex $argv 0] whole_iout.dat] 1]
        lassign [sinefit::fit $samples 1e5 {*}$whole_post::window] amplitude offset
        set error_pct [whole_post::gain_error $amplitude]
        set lines [whole_post::line_settling \
            [wrdata::named [file join [lindex $argv 0] whole_lines.dat]] 3e-6 0.02]
    } message]} {
        puts stderr "whole_post: $message"
        exit 1
    }
    puts "tone_ua = [expr {$amplitude * 1e6}]"
    puts "gain_err_pct = $error_pct"
    foreach {name seconds} $lines {
        puts "${name}_settle_us = [expr {$seconds * 1e6}]"
    }
}
