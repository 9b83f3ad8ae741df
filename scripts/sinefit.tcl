# ---------------------------------------------------------------------------
# sinefit.tcl  amplitude of a known-frequency tone in a waveform
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/sinefit.tcl FILE FREQ_HZ T_START T_STOP [COLUMN]
# FILE holds whitespace-separated columns as ngspice's wrdata writes them
# (time value pairs); COLUMN is the 0-based index of the value column.
# Prints "amplitude = A" and "offset = C" from a least-squares fit of
# a sin + b cos + c over [T_START, T_STOP]; exits 1 on any bad input.

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval sinefit {}

proc sinefit::read_samples {path column} {
    return [wrdata::columns $path [list 0 $column]]
}

# Trapezoidal least squares, so uneven transient steps weigh by duration
proc sinefit::fit {samples freq tstart tstop} {
    if {$freq <= 0 || $tstop <= $tstart} {
        error "bad window or frequency"
    }
    set omega [expr {2.0 * acos(-1) * $freq}]
    set window {}
    foreach sample $samples {
        lassign $sample time value
        if {$time >= $tstart && $time <= $tstop} {
            lappend window $sample
        }
    }
    if {[llength $window] < 20} {
        error "only [llength $window] samples in the window"
    }
    set span [expr {[lindex $window end 0] - [lindex $window 0 0]}]
    if {$span < 0.9 / $freq} {
        error "window covers less than one period"
    }

    # normal equations of [sin cos 1]
    foreach name {ss sc s1 cc c1 n1 ys yc y1} { set $name 0.0 }
    set count [llength $window]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $window $index] time value
        set left  [expr {$index > 0 ? [lindex $window [expr {$index - 1}] 0] : $time}]
        set right [expr {$index < $count - 1 ? [lindex $window [expr {$index + 1}] 0] : $time}]
        set weight [expr {($right - $left) / 2.0}]
        set s [expr {sin($omega * $time)}]
        set c [expr {cos($omega * $time)}]
        set ss [expr {$ss + $weight * $s * $s}]
        set sc [expr {$sc + $weight * $s * $c}]
        set s1 [expr {$s1 + $weight * $s}]
        set cc [expr {$cc + $weight * $c * $c}]
        set c1 [expr {$c1 + $weight * $c}]
        set n1 [expr {$n1 + $weight}]
        set ys [expr {$ys + $weight * $value * $s}]
        set yc [expr {$yc + $weight * $value * $c}]
        set y1 [expr {$y1 + $weight * $value}]
    }
    set solution [sinefit::solve3 \
        [list [list $ss $sc $s1] [list $sc $cc $c1] [list $s1 $c1 $n1]] \
        [list $ys $yc $y1]]
    lassign $solution a b offset
    return [list [expr {hypot($a, $b)}] $offset]
}

# Cramer's rule for a 3 x 3 system
proc sinefit::solve3 {matrix vector} {
    set det [sinefit::det3 $matrix]
    if {abs($det) < 1e-300} {
        error "singular fit"
    }
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced {}
        for {set row 0} {$row < 3} {incr row} {
            lappend replaced [lreplace [lindex $matrix $row] $column $column [lindex $vector $row]]
        }
        lappend result [expr {[sinefit::det3 $replaced] / $det}]
    }
    return $result
}

proc sinefit::det3 {m} {
    lassign [lindex $m 0] a b c
    lassign [lindex $m 1] d e f
    lassign [lindex $m 2] g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

if {[info exists argv0] && [file tail $argv0] eq "sinefit.tcl"} {
    if {[llength $argv] < 4 || [llength $argv] > 5} {
        puts stderr "usage: sinefit.tcl FILE FREQ_HZ T_START T_STOP ?COLUMN?"
        exit 1
    }
    lassign $argv path freq tstart tstop column
    if {$column eq ""} { set column 1 }
    if {[catch {
        set samples [sinefit::read_samples $path $column]
        lassign [sinefit::fit $samples $freq $tstart $tstop] amplitude offset
    } message]} {
        puts stderr "sinefit: $message"
        exit 1
    }
    puts "amplitude = $amplitude"
    puts "offset = $offset"
}
