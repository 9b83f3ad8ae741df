# ---------------------------------------------------------------------------
# test_sinefit.tcl  known answers and bad inputs of the sine fit
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sinefit.tcl]

source [file join $root tests check.tcl]

proc tone {amplitude offset freq phase tstop steps {jitter 0}} {
    set samples {}
    set pi [expr {acos(-1)}]
    for {set k 0} {$k <= $steps} {incr k} {
        set time [expr {$tstop * $k / double($steps)}]
        if {$jitter && $k % 3 == 1} {
            set time [expr {$time + 0.3 * $tstop / $steps}]
        }
        set value [expr {$offset + $amplitude * sin(2 * $pi * $freq * $time + $phase)}]
        lappend samples [list $time $value]
    }
    return $samples
}

# known amplitude and offset, uneven steps
set samples [tone 2.5e-5 1e-4 1e5 0.7 40e-6 4000 1]
lassign [sinefit::fit $samples 1e5 10e-6 40e-6] amplitude offset
check "amplitude within 0.1%" [expr {abs($amplitude / 2.5e-5 - 1) < 1e-3}]
check "offset within 0.1%"    [expr {abs($offset / 1e-4 - 1) < 1e-3}]

# half and double are told apart
set half [sinefit::fit [tone 1.25e-5 1e-4 1e5 0.0 40e-6 4000] 1e5 10e-6 40e-6]
check "half amplitude is half" [expr {abs([lindex $half 0] / 1.25e-5 - 1) < 1e-3}]

# the sign of the phase does not change the amplitude
set minus [sinefit::fit [tone 2.5e-5 1e-4 1e5 -2.0 40e-6 4000] 1e5 10e-6 40e-6]
check "phase-independent" [expr {abs([lindex $minus 0] / 2.5e-5 - 1) < 1e-3}]

# a second tone off the fitted frequency is rejected
set mixed {}
foreach a [tone 2e-5 0 1e5 0 40e-6 8000] b [tone 1e-5 0 3e5 0 40e-6 8000] {
    lappend mixed [list [lindex $a 0] [expr {[lindex $a 1] + [lindex $b 1]}]]
}
check "harmonic rejected" [expr {abs([lindex [sinefit::fit $mixed 1e5 10e-6 40e-6] 0] / 2e-5 - 1) < 2e-3}]

# bad inputs must fail
check "missing file fails" [catch {sinefit::read_samples [file join $root tests cases no_such_file.dat] 1}]
check "garbled file fails" [catch {sinefit::read_samples [file join $root tests cases sinefit_garbled.dat] 1}]
check "short window fails" [catch {sinefit::fit $samples 1e5 10e-6 12e-6}]
check "empty window fails" [catch {sinefit::fit $samples 1e5 50e-6 60e-6}]

finish
