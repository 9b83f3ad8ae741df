# ---------------------------------------------------------------------------
# acfigures.tcl  cutoff and phase margin from ngspice wrdata tables
# ---------------------------------------------------------------------------
# wrdata writes one "freq value" pair per vector: for a complex vector the
# pair is "freq real imag". Rows must rise in frequency.

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval acfigures {}

proc acfigures::read_table {path} {
    set rows [wrdata::columns $path {0 1 2}]
    set previous {}
    foreach row $rows {
        set freq [lindex $row 0]
        if {$previous ne "" && $freq <= $previous} {
            error "$path does not rise in frequency at $freq Hz"
        }
        set previous $freq
    }
    if {[llength $rows] < 10} {
        error "$path holds only [llength $rows] rows"
    }
    return $rows
}

# -3 dB point against the first (lowest-frequency) row, log interpolation
proc acfigures::cutoff {rows} {
    lassign [lindex $rows 0] f0 re0 im0
    set reference [expr {hypot($re0, $im0)}]
    if {$reference <= 0} {
        error "zero response at the first frequency"
    }
    set target [expr {$reference / sqrt(2.0)}]
    set previous {}
    foreach row $rows {
        lassign $row freq re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude < $target} {
            if {$previous eq ""} {
                error "response starts below its own -3 dB level"
            }
            lassign $previous fa ma
            set ratio [expr {log($ma / $target) / log($ma / $magnitude)}]
            return [expr {exp(log($fa) + $ratio * (log($freq) - log($fa)))}]
        }
        set previous [list $freq $magnitude]
    }
    error "no -3 dB point within the sweep"
}

# Phase margin of a loop gain T = re + j im, taken as 180 + arg(T) at the
# falls through |T| = 1, the lowest of them where the gain peaks above one
# more than once; a loop whose gain never exceeds one returns 180 degrees at
# zero frequency. A table whose low-frequency real part is
# negative (the returned signal itself, inverted) is read as negative feedback.
proc acfigures::phase_margin {rows} {
    lassign [lindex $rows 0] f0 re0 im0
    set pi [expr {acos(-1)}]
    set reference [expr {$re0 < 0 ? 180.0 : 0.0}]
    set peak 0.0
    foreach row $rows {
        set peak [expr {max($peak, hypot([lindex $row 1], [lindex $row 2]))}]
    }
    if {$peak <= 1.0} {
        # no unity-gain crossing: stable by the small-gain argument, and the
        # margin is reported as 180 with a crossing frequency of zero
        return [list 180.0 0.0]
    }

    # every fall through |T| = 1; the lowest margin of them is returned
    set previous {}
    set unwrapped {}
    set worst {}
    set above 0
    foreach row $rows {
        lassign $row freq re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$unwrapped ne ""} {
            while {$phase - $unwrapped > 180} { set phase [expr {$phase - 360}] }
            while {$phase - $unwrapped < -180} { set phase [expr {$phase + 360}] }
        }
        set unwrapped $phase
        if {$magnitude <= 1.0 && $above} {
            lassign $previous fa ma pa
            set ratio [expr {log($ma) / log($ma / $magnitude)}]
            set crossing [expr {exp(log($fa) + $ratio * (log($freq) - log($fa)))}]
            set phase_at [expr {$pa + $ratio * ($phase - $pa)}]
            set margin [expr {180.0 + $phase_at - $reference}]
            while {$margin > 180} { set margin [expr {$margin - 360}] }
            while {$margin <= -180} { set margin [expr {$margin + 360}] }
            if {$worst eq "" || $margin < [lindex $worst 0]} {
                set worst [list $margin $crossing]
            }
        }
        set above [expr {$magnitude > 1.0}]
        set previous [list $freq $magnitude $phase]
    }
    if {$above} {
        error "loop gain stays above one at the top of the sweep"
    }
    return $worst
}

if {[info exists argv0] && [file tail $argv0] eq "acfigures.tcl"} {
    if {[llength $argv] != 2 || [lindex $argv 0] ni {cutoff margin}} {
        puts stderr "usage: acfigures.tcl cutoff|margin FILE"
        exit 1
    }
    lassign $argv what path
    if {[catch {
        set rows [acfigures::read_table $path]
        if {$what eq "cutoff"} {
            puts "cutoff_hz = [acfigures::cutoff $rows]"
        } else {
            lassign [acfigures::phase_margin $rows] margin crossing
            puts "margin_deg = $margin"
            puts "crossing_hz = $crossing"
        }
    } message]} {
        puts stderr "acfigures: $message"
        exit 1
    }
}
