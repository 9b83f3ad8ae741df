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
for {set k 0} {$k <= 13000} {incr k} {
    set time [expr {$k * 2e-9}]
    set value [expr {$time < 14e-6 ? 20e-6 : 20e-6 + 9.5e-6 * sin(2 * $pi * 1e5 * ($time - 14e-6))}]
    lappend samples [list $time $value]
}
lassign [sinefit::fit $samples 1e5 {*}$whole_post::window] amplitude offset
check "bench window 5% low"   [expr {abs([whole_post::gain_error $amplitude] - 5) < 0.05}]

# settling of two lines to 0.5 V with a 1 us time constant from 3 us: a
# 0.5 V rise enters the 2 % band (10 mV) after ln 50 = 3.91 us, a 1 V fall
# after ln 100 = 4.61 us
set times {}
set rise {}
set fall {}
for {set k 0} {$k <= 2000} {incr k} {
    set time [expr {$k * 10e-9}]
    set decay [expr {$time < 3e-6 ? 1.0 : exp(-($time - 3e-6) / 1e-6)}]
    lappend times $time
    lappend rise [expr {0.5 - 0.5 * $decay}]
    lappend fall [expr {0.5 + 1.0 * $decay}]
}
set table [dict create time $times v(xdut.xcore.nb) $rise v(xdut.xpre.pbp) $fall]
array set settle [whole_post::line_settling $table 3e-6 0.02]
check "rising line settles"   [expr {abs($settle(nb) - 3.912e-6) < 0.02e-6}]
check "falling line settles"  [expr {abs($settle(pbp) - 4.605e-6) < 0.02e-6}]
set table [dict create time $times v(xdut.xcore.nb) $fall v(xdut.xpre.pbp) $rise]
array set settle [whole_post::line_settling $table 3e-6 0.02]
check "both orders"           [expr {abs($settle(nb) - 4.605e-6) < 0.02e-6 && abs($settle(pbp) - 3.912e-6) < 0.02e-6}]
check "no lines fails"        [catch {whole_post::line_settling [dict create time $times] 3e-6 0.02}]
check "current column fails"  [catch {whole_post::line_settling [dict create time $times i(vdd) $rise] 3e-6 0.02}]
check "short column fails"    [catch {whole_post::line_settling [dict create time $times v(nb) {0.1 0.2}] 3e-6 0.02}]

finish
