# ---------------------------------------------------------------------------
# test_startup_post.tcl  start-up figures of the bias block
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts startup_post.tcl]
source [file join $root tests check.tcl]
source [file join $root tests tables.tcl]
set cases [file join $root tests cases]

# BIAS_EN ramps from 100 ns to 120 ns. IB_CORE rises as final (1 - exp(-t/tau))
# from the 50% point at 110 ns, so it settles within 2% after tau ln(50).
# The supply draws 10 uA once the core runs, 10 nA before.
proc startup_case {name args} {
    array set option {-tau 100e-9 -enable rise -final 1.5e-6 -drift 0.0}
    array set option $args
    set rows {}
    for {set n 0} {$n <= 3000} {incr n} {
        set t [expr {$n * 1e-9}]
        set ramp [expr {min(max(($t - 100e-9) / 20e-9, 0.0), 1.0)}]
        set enable [expr {$option(-enable) eq "rise" ? 1.2 * $ramp : 1.2 * (1.0 - $ramp)}]
        set age [expr {$t - 110e-9}]
        set core [expr {$age > 0 ? $option(-final) * (1.0 - exp(-$age / $option(-tau))) : 0.0}]
        set core [expr {$core + $option(-drift) * $t}]
        set supply [expr {$age > 0 ? -10e-6 : -0.01e-6}]
        lappend rows [list $t $enable $core $supply [expr {$age > 0 ? 0.4 : 0.0}]]
    }
    return [scratch $name/startup.txt [table_text {time v(en) i(vcore) i(vdd) v(vset)} $rows]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

array set figure [startup_post::figures [startup_case known]]
check "settling after tau ln 50"  [near $figure(settle_us) [expr {0.1 * log(50)}] 0.002]
check "final current"             [near $figure(iu_ua) 1.5 1e-6]
check "final set voltage"         [near $figure(vset_v) 0.4 1e-9]
check "supply on"                 [near $figure(idd_on_ua) 10.0 1e-6]
check "supply off"                [near $figure(idd_off_ua) 0.01 1e-6]
check "peak current"              [near $figure(iu_peak_ua) 1.5 1e-6]
check "peak set voltage"          [near $figure(vset_peak_v) 0.4 1e-9]

array set figure [startup_post::figures [startup_case slow -tau 200e-9]]
check "twice tau, twice settling" [near $figure(settle_us) [expr {0.2 * log(50)}] 0.002]

fails "falling enable"    {startup_post::figures [startup_case falling -enable fall]} "BIAS_EN ends at 0*"
fails "dead core"         {startup_post::figures [startup_case dead -final 1e-12]} "*the core did not start"
fails "drifting current"  {startup_post::figures [startup_case drift -drift 0.1]} "*run is too short"
fails "missing column"    {startup_post::figures [file join $cases startup_no_vset.txt]} "column v(vset) is missing"
fails "garbled table"     {startup_post::figures [file join $cases startup_garbled.txt]} "*holds '1.0000000X-06', not a number"
fails "missing table"     {startup_post::figures [file join $cases no_such_file.txt]} "cannot read *"

# the post as sign-off runs it
set status [catch {exec tclsh [file join $root scripts startup_post.tcl] [file dirname [startup_case known]] 2>@1} output]
check "post prints seven figures" [expr {$status == 0 && [regexp -all -line {^[a-z_]+ = \S+$} $output] == 7
                                       && [string match "settle_us = 0.391*" $output]}]
set status [catch {exec tclsh [file join $root scripts startup_post.tcl] $cases 2>@1} output]
check "post without its table exits 1" [expr {$status == 1 && [string match "startup: cannot read*" $output]}]

finish
