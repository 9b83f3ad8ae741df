# ---------------------------------------------------------------------------
# test_ac_post.tcl  worst picking of the cutoff spread
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ac_post.tcl]

source [file join $root tests check.tcl]

lassign [ac_post::spread {0.9e6 1.0e6 1.1e6 0.95e6}] low high shift
check "low picked"         [expr {$low == 0.9e6}]
check "high picked"        [expr {$high == 1.1e6}]
check "shift over min"     [expr {abs($shift - 22.2222) < 1e-3}]

lassign [ac_post::spread {1.1e6 0.95e6 1.0e6 0.9e6}] low high shift
check "reverse order low"  [expr {$low == 0.9e6}]
check "reverse order high" [expr {$high == 1.1e6}]

check "single value fails" [catch {ac_post::spread {1e6}}]
check "garbage fails"      [catch {ac_post::spread {1e6 abc}}]
check "zero fails"         [catch {ac_post::spread {1e6 0}}]

finish
