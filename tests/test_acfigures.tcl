# ---------------------------------------------------------------------------
# test_acfigures.tcl  known answers and bad inputs of the AC figures
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts acfigures.tcl]

source [file join $root tests check.tcl]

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

# an inverted table (phase 180 at DC) gives the same margin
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

finish
