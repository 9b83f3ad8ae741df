# ---------------------------------------------------------------------------
# model_thd.tcl  distortion of the fitted model against frequency and depth
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/model_thd.tcl CARD FOLDER
# CARD is the model_card.spice that the model bench writes for a corner.
# Runs in FOLDER and prints one line of THD in dBc for each depth and
# frequency, at 10 uA.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]

namespace eval thd {
    variable frequencies {10e3 30e3 100e3 300e3 500e3}
    variable depths      {10 25 50 75 90}
    variable level       10e-6
}

# Table of THD lines, one row per depth and one column per frequency
proc thd::sweep {card folder} {
    variable frequencies
    variable depths
    variable level
    if {![file readable $card]} {
        error "cannot read $card"
    }
    model::model_folder $folder [file join $::root build model shelt.osdi]

    set header [format "%-10s" "depth_pct"]
    foreach freq $frequencies {
        append header [format " %10s" [format "%gk" [expr {$freq / 1e3}]]]
    }
    set lines [list "THD in dBc at [expr {$level * 1e6}] uA, by depth (rows) and frequency (columns)" $header]
    set failures {}
    foreach depth $depths {
        set line [format "%-10s" $depth]
        foreach freq $frequencies {
            set amplitude [expr {$level * $depth / 100.0}]
            if {[catch {model::thd_run $folder [file normalize $card] $freq $level $amplitude} value]} {
                lappend failures "$depth % at [format %g $freq] Hz: $value"
                append line [format " %10s" failed]
            } else {
                append line [format " %10.1f" $value]
            }
        }
        lappend lines $line
    }
    foreach failure $failures {
        lappend lines "failed: $failure"
    }
    return [list $lines [llength $failures]]
}

if {[info exists argv0] && [file tail $argv0] eq "model_thd.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: model_thd.tcl CARD FOLDER"
        exit 1
    }
    if {[catch {thd::sweep {*}$argv} result]} {
        puts stderr "model_thd: $result"
        exit 1
    }
    lassign $result lines failed
    puts "card: [lindex $argv 0]"
    puts [join $lines \n]
    exit [expr {$failed > 0}]
}
