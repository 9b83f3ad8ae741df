# ---------------------------------------------------------------------------
# acfigures.tcl  cutoff, peaking and phase margin from ngspice wrdata tables
# ---------------------------------------------------------------------------
# A response table holds one row "freq re im" for each frequency, as wrdata
# writes one complex vector under "set wr_singlescale"; rows must rise in
# frequency. The first (lowest-frequency) row is the low-frequency gain that
# the cutoff, the peaking and the attenuation are taken against.

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval acfigures {}

proc acfigures::read_table {path} {
    set rows [wrdata::columns $path {0 1 2}]
    acfigures::check_rows $path $rows
    return $rows
}

proc acfigures::check_rows {what rows} {
    if {[llength $rows] < 10} {
        error "$what holds only [llength $rows] rows"
    }
    set previous {}
    foreach row $rows {
        set freq [lindex $row 0]
        if {$freq <= 0 || ($previous ne "" && $freq <= $previous)} {
            error "$what does not rise in frequency at $freq Hz"
        }
        set previous $freq
    }
}

proc acfigures::reference {rows} {
    lassign [lindex $rows 0] f0 re0 im0
    set reference [expr {hypot($re0, $im0)}]
    if {$reference <= 0} {
        error "zero response at the first frequency"
    }
    return $reference
}

# -3 dB point against the first row, log interpolation
proc acfigures::cutoff {rows} {
    set target [expr {[acfigures::reference $rows] / sqrt(2.0)}]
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

# Magnitude at freq, interpolated in log magnitude against log frequency
proc acfigures::magnitude_at {rows freq} {
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$freq < $first || $freq > $last} {
        error "[format %.4g $freq] Hz lies outside the sweep, [format %.4g $first] to [format %.4g $last] Hz"
    }
    set previous {}
    foreach row $rows {
        lassign $row f re im
        set magnitude [expr {hypot($re, $im)}]
        if {$f >= $freq} {
            if {$previous eq "" || $f == $freq} {
                return $magnitude
            }
            lassign $previous fa ma
            if {$ma <= 0 || $magnitude <= 0} {
                error "zero response near [format %.4g $freq] Hz"
            }
            set ratio [expr {(log($freq) - log($fa)) / (log($f) - log($fa))}]
            return [expr {exp(log($ma) + $ratio * (log($magnitude) - log($ma)))}]
        }
        set previous [list $f $magnitude]
    }
}

# Largest gain over the sweep against the first row, in dB (0 without a
# peak). Where the largest sample has a neighbour on each side, the peak is
# the vertex of the parabola through the three in dB against log frequency,
# which the sampling grid would otherwise cut short.
proc acfigures::peaking {rows} {
    set reference [acfigures::reference $rows]
    set top 0
    set levels {}
    foreach row $rows {
        set magnitude [expr {hypot([lindex $row 1], [lindex $row 2])}]
        lappend levels [expr {$magnitude > 0 ? 20.0 * log10($magnitude / $reference) : -1e9}]
        if {[lindex $levels end] > [lindex $levels $top]} {
            set top [expr {[llength $levels] - 1}]
        }
    }
    set peak [lindex $levels $top]
    if {$top > 0 && $top < [llength $rows] - 1} {
        set x0 [expr {log10([lindex $rows [expr {$top - 1}] 0])}]
        set x1 [expr {log10([lindex $rows $top 0])}]
        set x2 [expr {log10([lindex $rows [expr {$top + 1}] 0])}]
        set y0 [lindex $levels [expr {$top - 1}]]
        set y2 [lindex $levels [expr {$top + 1}]]
        # divided differences of the parabola y = peak + b (x - x1) + c (x - x1)^2
        set d0 [expr {($peak - $y0) / ($x1 - $x0)}]
        set d2 [expr {($y2 - $peak) / ($x2 - $x1)}]
        set c [expr {($d2 - $d0) / ($x2 - $x0)}]
        if {$c < 0} {
            set b [expr {$d0 + $c * ($x1 - $x0)}]
            set peak [expr {$peak - $b * $b / (4.0 * $c)}]
        }
    }
    return $peak
}

# Fall of the gain at freq below the first row, in dB (positive when lower)
proc acfigures::attenuation {rows freq} {
    set magnitude [acfigures::magnitude_at $rows $freq]
    if {$magnitude <= 0} {
        error "zero response at [format %.4g $freq] Hz"
    }
    return [expr {20.0 * log10([acfigures::reference $rows] / $magnitude)}]
}

# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------
proc acfigures::complex_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc acfigures::complex_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "division by zero in loop gain"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# Middlebrook's double injection at the break A (returned side) and B
# (driven side), from two tables read with wrdata::named. A series source
# vinj (+ at B) gives Tv = -v(A) / v(B); a unit current into A gives
# Ti = iA / iB with iB = -i(vinj). T = (Tv Ti - 1) / (Tv + Ti + 2) is then
# exact for any loading of the break. Returns rows {freq re im} of T.
proc acfigures::loop_gain {voltage_run current_run anode bnode source} {
    set frequency [wrdata::column $voltage_run frequency]
    set ar [wrdata::column $voltage_run v($anode).re]
    set ai [wrdata::column $voltage_run v($anode).im]
    set br [wrdata::column $voltage_run v($bnode).re]
    set bi [wrdata::column $voltage_run v($bnode).im]
    set jr [wrdata::column $current_run i($source).re]
    set ji [wrdata::column $current_run i($source).im]
    if {[wrdata::column $current_run frequency] ne $frequency} {
        error "the two runs have different frequencies"
    }

    set rows {}
    foreach f $frequency var $ar vai $ai vbr $br vbi $bi ir $jr ii $ji {
        set tv [acfigures::complex_div [list [expr {-$var}] [expr {-$vai}]] [list $vbr $vbi]]
        set ib [list [expr {-$ir}] [expr {-$ii}]]
        set ia [list [expr {1.0 - [lindex $ib 0]}] [expr {-[lindex $ib 1]}]]
        set ti [acfigures::complex_div $ia $ib]
        set product [acfigures::complex_mul $tv $ti]
        set numerator [list [expr {[lindex $product 0] - 1.0}] [lindex $product 1]]
        set denominator [list [expr {[lindex $tv 0] + [lindex $ti 0] + 2.0}] \
                              [expr {[lindex $tv 1] + [lindex $ti 1]}]]
        lappend rows [list $f {*}[acfigures::complex_div $numerator $denominator]]
    }
    return $rows
}

# Phase margin of a loop gain T = re + j im: 180 + arg(T) at each fall of
# |T| through one, arg(T) followed continuously from the first row and the
# margin wrapped to (-180, 180]; the lowest is kept. A table whose first row
# has a negative real part is read as negative feedback whose returned
# signal is inverted: its phase is taken from 180 degrees, so that its
# margin is measured against +1 instead of -1.
# Returns {margin crossing_hz peak_db}, peak_db being the largest |T| in dB.
# A loop whose gain never exceeds one returns 180 degrees at zero frequency;
# one that still exceeds one at the top of the sweep is an error.
proc acfigures::phase_margin {rows} {
    if {[llength $rows] < 2} {
        error "loop gain needs two rows or more"
    }
    set pi [expr {acos(-1)}]
    set reference [expr {[lindex $rows 0 1] < 0 ? 180.0 : 0.0}]
    set peak 0.0
    foreach row $rows {
        set peak [expr {max($peak, hypot([lindex $row 1], [lindex $row 2]))}]
    }
    if {$peak <= 0} {
        error "loop gain is zero throughout"
    }
    set peak_db [expr {20.0 * log10($peak)}]
    if {$peak <= 1.0} {
        return [list 180.0 0.0 $peak_db]
    }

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
            set ratio [expr {$magnitude > 0 ? log($ma) / log($ma / $magnitude) : 1.0}]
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
    return [list {*}$worst $peak_db]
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
