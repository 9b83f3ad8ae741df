# ---------------------------------------------------------------------------
# transient.tcl  crossings, averages and settling of sampled waveforms
# ---------------------------------------------------------------------------
# Times and values are lists of the same length, times rising. Every
# procedure raises an error when its input cannot give an answer.

namespace eval transient {}

proc transient::check {times values} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "waveform needs two samples or more, with as many times as values"
    }
}

# Time of the first rising crossing of level, linear interpolation
proc transient::rising_crossing {times values level} {
    transient::check $times $values
    for {set k 1} {$k < [llength $times]} {incr k} {
        set before [lindex $values [expr {$k - 1}]]
        set after  [lindex $values $k]
        if {$before < $level && $after >= $level} {
            set t0 [lindex $times [expr {$k - 1}]]
            set t1 [lindex $times $k]
            return [expr {$t0 + ($t1 - $t0) * ($level - $before) / ($after - $before)}]
        }
    }
    error "no rising crossing of $level"
}

# Mean over [start, stop] of the piecewise-linear waveform
proc transient::average {times values start stop} {
    transient::check $times $values
    if {$stop <= $start} {
        error "empty averaging window"
    }
    set area 0.0
    set span 0.0
    for {set k 1} {$k < [llength $times]} {incr k} {
        set t0 [lindex $times [expr {$k - 1}]]
        set t1 [lindex $times $k]
        if {$t1 <= $start || $t0 >= $stop || $t1 <= $t0} {
            continue
        }
        set v0 [lindex $values [expr {$k - 1}]]
        set v1 [lindex $values $k]
        set a [expr {max($t0, $start)}]
        set b [expr {min($t1, $stop)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
        set span [expr {$span + $b - $a}]
    }
    if {$span < 0.99 * ($stop - $start)} {
        error "waveform does not cover $start to $stop"
    }
    return [expr {$area / $span}]
}

# Time from start until values stay within band (relative) of the last value
proc transient::settle_time {times values start band} {
    transient::check $times $values
    set final [lindex $values end]
    if {$final == 0.0} {
        error "final value is zero"
    }
    set limit [expr {$band * abs($final)}]
    set last -1
    for {set k 0} {$k < [llength $times]} {incr k} {
        if {[lindex $times $k] < $start} {
            continue
        }
        if {abs([lindex $values $k] - $final) > $limit} {
            set last $k
        }
    }
    if {$last < 0} {
        return 0.0
    }

    # interpolate the entry into the band after the last sample outside it
    set t0 [lindex $times $last]
    set t1 [lindex $times [expr {$last + 1}]]
    set v0 [lindex $values $last]
    set v1 [lindex $values [expr {$last + 1}]]
    set edge [expr {$v0 > $final ? $final + $limit : $final - $limit}]
    set entry [expr {$t0 + ($t1 - $t0) * ($v0 - $edge) / ($v0 - $v1)}]
    return [expr {$entry - $start}]
}
