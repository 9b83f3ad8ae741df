# ---------------------------------------------------------------------------
# test_acfigures.tcl  known answers and bad inputs of the AC figures
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts acfigures.tcl]

source [file join $root tests check.tcl]
source [file join $root tests tables.tcl]

# complex response of gain / prod(1 + j f / pole) at log-spaced frequencies
proc response {gain poles {start 1e2} {stop 1e9}} {
    set rows {}
    for {set k 0} {$k <= 700} {incr k} {
        set freq [expr {$start * pow($stop / $start, $k / 700.0)}]
        set re $gain
        set im 0.0
        foreach pole $poles {
            set x [expr {$freq / $pole}]
            set denominator [expr {1 + $x * $x}]
            set nre [expr {($re + $im * $x) / $denominator}]
            set nim [expr {($im - $re * $x) / $denominator}]
            set re $nre
            set im $nim
        }
        lappend rows [list $freq $re $im]
    }
    return $rows
}

# Butterworth pair at 1 MHz: two poles at (1 +- j)/sqrt(2) x 1 MHz
proc butterworth {fc} {
    set rows {}
    for {set k 0} {$k <= 500} {incr k} {
        set freq [expr {1e3 * pow(1e4, $k / 500.0)}]
        set x [expr {$freq / $fc}]
        set dre [expr {1 - $x * $x}]
        set dim [expr {sqrt(2.0) * $x}]
        set d2 [expr {$dre * $dre + $dim * $dim}]
        lappend rows [list $freq [expr {0.5 * $dre / $d2}] [expr {-0.5 * $dim / $d2}]]
    }
    return $rows
}

check "Butterworth cutoff 1 MHz" [expr {abs([acfigures::cutoff [butterworth 1e6]] / 1e6 - 1) < 2e-3}]
check "Butterworth cutoff 2 MHz" [expr {abs([acfigures::cutoff [butterworth 2e6]] / 2e6 - 1) < 2e-3}]
check "single pole cutoff"       [expr {abs([acfigures::cutoff [response 3.0 {4e5}]] / 4e5 - 1) < 2e-3}]

# one pole: 90 degrees; two poles far apart: near 90 less the second pole's lag
lassign [acfigures::phase_margin [response 1000 {1e3}]] margin crossing
check "one-pole margin 90"       [expr {abs($margin - 90) < 0.5}]
check "one-pole crossing 1 MHz"  [expr {abs($crossing / 1e6 - 1) < 0.01}]

# gain 100, poles 1 kHz and 100 kHz: crossing where |T| = 1, margin by hand
set pole1 1e3
set pole2 1e5
set low 1e4
set high 1e6
for {set k 0} {$k < 200} {incr k} {
    set mid [expr {sqrt($low * $high)}]
    set magnitude [expr {100 / sqrt((1 + pow($mid / $pole1, 2)) * (1 + pow($mid / $pole2, 2)))}]
    if {$magnitude > 1} { set low $mid } else { set high $mid }
}
set expected [expr {180 - (atan($mid / $pole1) + atan($mid / $pole2)) * 180 / acos(-1)}]
lassign [acfigures::phase_margin [response 100 [list $pole1 $pole2]]] margin crossing
check "two-pole margin by hand"  [expr {abs($margin - $expected) < 0.5}]
check "two-pole margin near 52"  [expr {$margin > 45 && $margin < 60}]

# three coincident poles with gain 100: unstable, margin negative
lassign [acfigures::phase_margin [response 100 {1e4 1e4 1e4}]] margin crossing
check "unstable loop negative"   [expr {$margin < 0}]

# an inverted table (phase 180 at DC) is read as inverted negative
# feedback: the same margin
set inverted {}
foreach row [response 1000 {1e3}] {
    lassign $row freq re im
    lappend inverted [list $freq [expr {-$re}] [expr {-$im}]]
}
check "sign convention"          [expr {abs([lindex [acfigures::phase_margin $inverted] 0] - 90) < 0.5}]

# bad inputs must fail
check "missing file fails"       [catch {acfigures::read_table [file join $root tests cases no_such_file.dat]}]
check "garbled file fails"       [catch {acfigures::read_table [file join $root tests cases acfigures_garbled.dat]}]
lassign [acfigures::phase_margin [response 0.5 {1e3}]] margin crossing
check "gain below one reads 180" [expr {$margin == 180.0 && $crossing == 0.0}]
check "no crossing fails"        [catch {acfigures::phase_margin [response 1e9 {1e3}]}]

# a loop below one at low frequency that peaks above one: a resonant pair
# 0.5 / (1 - x^2 + j x / Q) with Q = 5 crosses one twice; the falling
# crossing, above resonance, carries a phase near -180, so the margin is small
set peaking {}
for {set k 0} {$k <= 600} {incr k} {
    set freq [expr {1e3 * pow(1e5, $k / 600.0)}]
    set x [expr {$freq / 1e6}]
    set dre [expr {1 - $x * $x}]
    set dim [expr {$x / 5.0}]
    set d2 [expr {$dre * $dre + $dim * $dim}]
    lappend peaking [list $freq [expr {0.5 * $dre / $d2}] [expr {-0.5 * $dim / $d2}]]
}
lassign [acfigures::phase_margin $peaking] margin crossing
check "peaking loop margin small" [expr {$margin > 0 && $margin < 30}]
check "peaking loop crossing"     [expr {$crossing > 1e6 && $crossing < 1.3e6}]
check "no cutoff fails"          [catch {acfigures::cutoff [response 1.0 {1e12}]}]

# the lowest of two falling crossings, in either order: from 2 at 0 degrees
# |T| falls through one near 3.2 kHz and again near 32 MHz, the phase there
# set by hand
proc two_falls {first second} {
    set rows {}
    set magnitudes {2.0 2.0 0.5 0.5 2.0 2.0 0.5 0.5}
    set phases [list 0.0 $first $first $first $second $second $second $second]
    set freq 1e2
    foreach m $magnitudes p $phases {
        set radians [expr {$p * acos(-1) / 180.0}]
        lappend rows [list $freq [expr {$m * cos($radians)}] [expr {$m * sin($radians)}]]
        set freq [expr {$freq * 10}]
    }
    return $rows
}
lassign [acfigures::phase_margin [two_falls -150.0 -100.0]] margin crossing peak
check "worse fall first"         [expr {abs($margin - 30.0) < 1e-9 && abs($crossing / sqrt(1e7) - 1) < 1e-9}]
lassign [acfigures::phase_margin [two_falls -100.0 -150.0]] margin crossing peak
check "worse fall second"        [expr {abs($margin - 30.0) < 1e-9 && abs($crossing / sqrt(1e15) - 1) < 1e-9}]
check "peak of |T| in dB"        [expr {abs($peak - 20 * log10(2.0)) < 1e-9}]
lassign [acfigures::phase_margin [response 1000 {1e3}]] margin crossing peak
check "one-pole peak at 100 Hz"  [expr {abs($peak - 20 * log10(1000 / sqrt(1.01))) < 1e-6}]
fails "one row fails"            {acfigures::phase_margin {{1e3 2.0 0.0}}} "loop gain needs two rows or more"
fails "zero loop fails"          {acfigures::phase_margin {{1e3 0 0} {1e4 0 0}}} "loop gain is zero throughout"
fails "above one at the top"     {acfigures::phase_margin [response 1e9 {1e3}]} "loop gain stays above one at the top of the sweep"

# ---------------------------------------------------------------------------
# Peaking and attenuation
# ---------------------------------------------------------------------------
# Tables from second_order (tests/tables.tcl). Known answers: peaking
# 20 log10(Q / sqrt(1 - 1/(4 Q^2))) above Q = 1/sqrt(2), none below; cutoff
# and the fall at twice the cutoff from |H|^2 = 1 / ((1 - x^2)^2 + (x/Q)^2):
#   Q = 0.7071  fc = 1.0000 f0   fall 12.304 dB   peaking 0
#   Q = 1       fc = 1.2720 f0   fall 15.613 dB   peaking 1.2494 dB
#   Q = 2       fc = 1.4845 f0   fall 18.013 dB   peaking 6.3009 dB

set known {0.70710678 1.0 12.30449 0.0   1.0 1.27202 15.61297 1.24939   2.0 1.48451 18.01261 6.30089}
foreach {q ratio fall peaking} $known {
    set rows [second_order 1e6 $q 0.8]
    set fc [acfigures::cutoff $rows]
    check "Q $q cutoff"             [expr {abs($fc / 1e6 / $ratio - 1) < 1e-3}]
    check "Q $q peaking"            [expr {abs([acfigures::peaking $rows] - $peaking) < 0.005}]
    check "Q $q fall at twice fc"   [expr {abs([acfigures::attenuation $rows [expr {2 * $fc}]] - $fall) < 0.02}]
}
set rows [second_order 1e6 0.5]
check "Q 0.5 no peaking"         [expr {abs([acfigures::peaking $rows]) < 1e-9}]
check "inverted gain, same peak" [expr {abs([acfigures::peaking [second_order 1e6 2.0 -3.0]] - 6.30089) < 0.005}]
check "peak between two rows"    [expr {abs([acfigures::peaking [second_order 1.02e6 2.0]] - 6.30089) < 0.005}]
check "peak at the last row"     [expr {abs([acfigures::peaking {{1 1 0} {2 1.5 0} {3 2 0} {4 3 0} {5 4 0} {6 5 0} {7 6 0} {8 7 0} {9 8 0} {10 10 0}}] - 20.0) < 1e-9}]
check "fall at fc is 3 dB"       [expr {abs([acfigures::attenuation $rows [acfigures::cutoff $rows]] - 10 * log10(2)) < 1e-3}]
check "fall at first row is 0"   [expr {[acfigures::attenuation $rows 1e4] == 0.0}]
check "magnitude between rows"   [expr {abs([acfigures::magnitude_at {{1e3 1 0} {1e4 0 0.01}} [expr {sqrt(1e7)}]] - 0.1) < 1e-12}]
fails "fall above the sweep"     {acfigures::attenuation [second_order 1e7 0.7] 4e7} "4e+07 Hz lies outside the sweep*"
fails "fall below the sweep"     {acfigures::attenuation [second_order 1e7 0.7] 1e3} "1000 Hz lies outside the sweep*"
fails "zero low-frequency gain"  {acfigures::peaking [second_order 1e6 1.0 0.0]} "zero response at the first frequency"
fails "falling frequencies"      {acfigures::check_rows demo [lreverse [second_order 1e6 1.0]]} "demo does not rise in frequency at *"
fails "short table"              {acfigures::check_rows demo [lrange [second_order 1e6 1.0] 0 8]} "demo holds only 9 rows"

finish
