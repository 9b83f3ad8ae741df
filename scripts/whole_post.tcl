# ---------------------------------------------------------------------------
# whole_post.tcl  in-band gain error of the whole-circuit run
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/whole_post.tcl DIR
# Fits the 100 kHz tone in DIR/whole_iout.dat over the last three periods
# and compares its amplitude with twice the 5 uA input tone.

source [file join [file dirname [file normalize [info script]]] sinefit.tcl]

namespace eval whole_post {}

proc whole_post::gain_error {amplitude} {
    if {![string is double -strict $amplitude] || $amplitude <= 0} {
        error "bad amplitude $amplitude"
    }
    return [expr {100.0 * abs($amplitude / (2 * 5e-6) - 1)}]
}

if {[info exists argv0] && [file tail $argv0] eq "whole_post.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: whole_post.tcl DIR"
        exit 1
    }
    if {[catch {
        set samples [sinefit::read_samples [file join [lindex $argv 0] whole_iout.dat] 1]
        lassign [sinefit::fit $samples 1e5 24e-6 54e-6] amplitude offset
        set error_pct [whole_post::gain_error $amplitude]
    } message]} {
        puts stderr "whole_post: $message"
        exit 1
    }
    puts "tone_ua = [expr {$amplitude * 1e6}]"
    puts "gain_err_pct = $error_pct"
}
