# ---------------------------------------------------------------------------
# test_whole_post.tcl  gain error of the whole-circuit tone
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts whole_post.tcl]

source [file join $root tests check.tcl]

check "exact gain of two"     [expr {abs([whole_post::gain_error 10e-6]) < 1e-9}]
check "half gain is 50%"      [expr {abs([whole_post::gain_error 5e-6] - 50) < 1e-9}]
check "double gain is 100%"   [expr {abs([whole_post::gain_error 20e-6] - 100) < 1e-9}]
check "3% low"                [expr {abs([whole_post::gain_error 9.7e-6] - 3) < 1e-9}]
check "zero fails"            [catch {whole_post::gain_error 0}]
check "garbage fails"         [catch {whole_post::gain_error abc}]

# the fit of a synthetic output over the bench window
set samples {}
set pi [expr {acos(-1)}]
for {set k 0} {$k <= 27000} {incr k} {
    set time [expr {$k * 2e-9}]
    set value [expr {$time < 14e-6 ? 20e-6 : 20e-6 + 9.5e-6 * sin(2 * $pi * 1e5 * ($time - 14e-6))}]
    lappend samples [list $time $value]
}
lassign [sinefit::fit $samples 1e5 24e-6 54e-6] amplitude offset
check "bench window 5% low"   [expr {abs([whole_post::gain_error $amplitude] - 5) < 0.05}]

finish
