# ---------------------------------------------------------------------------
# test_conveyor_benches.tcl  conveyor benches against ideal conveyors
# ---------------------------------------------------------------------------
# Run with: tclsh tests/test_conveyor_benches.tcl (exits 1 on any failure)

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] conveyor_benches_[pid]]
file mkdir $scratch

# ngspice reads the kit's compiled PSP model from .spiceinit in its folder
set channel [open [file join $scratch .spiceinit] w]
puts $channel "osdi '[file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi psp103.osdi]'"
close $channel
cd $scratch

source [file join $root tests check.tcl]

proc near {value expected tolerance} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {abs($value - $expected) <= $tolerance}]
}

# ---------------------------------------------------------------------------
# Running a bench on an ideal conveyor
# ---------------------------------------------------------------------------
# The bench is read as it stands; the kit header of the typical corner and
# the ideal conveyor are put after its title line.
proc run_bench {bench conveyor} {
    global root scratch env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set channel [open [file join $root benches $bench.sp]]
    set lines [split [read $channel] \n]
    close $channel
    set deck [file join $scratch [file rootname [file tail $conveyor]]_$bench.sp]
    set channel [open $deck w]
    puts $channel [lindex $lines 0]
    puts $channel ".lib $models mos_tt"
    puts $channel ".option reltol=1e-4 method=gear"
    puts $channel ".temp 27"
    puts $channel ".param vdd=1.2"
    puts $channel ".include [file join $root tests cases $conveyor]"
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel
    set output ""
    catch {exec ngspice -b $deck 2>@1} output
    set figures [dict create]

    # any ngspice error voids the run, as in sign-off
    if {[regexp -line {^Error} $output]} {
        return $figures
    }
    foreach line [split $output \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc figure {figures name} {
    if {[dict exists $figures $name]} {
        return [dict get $figures $name]
    }
    return missing
}

# ---------------------------------------------------------------------------
# Known answers of the ideal conveyors
# ---------------------------------------------------------------------------
# Operating point of the exponential common gate (1 nA, 50 mV) under a servo
# gate = base - gain (SENSE - 0.4 V): returns SENSE and the gate.
proc sense_level {source base gain} {
    set low 0.0
    set high 1.2
    for {set step 0} {$step < 200} {incr step} {
        set sense [expr {($low + $high) / 2}]
        set gate [expr {$base - $gain * ($sense - 0.4)}]
        set current [expr {$source + $sense / 10e6}]
        set balance [expr {$gate - $sense - 0.05 * log($current / 1e-9)}]
        if {$balance > 0} {
            set low $sense
        } else {
            set high $sense
        }
    }
    return [list $sense [expr {$base - $gain * ($sense - 0.4)}]]
}

# Loop gain gain / (1 + s tau) * g / (g + 100 nS + s 2 pF), margin in degrees
proc loop_margin {source gain tau} {
    lassign [sense_level $source 0.7 $gain] sense
    set g [expr {($source + $sense / 10e6) / 0.05}]
    set low 1.0
    set high 1e10
    for {set step 0} {$step < 200} {incr step} {
        set f [expr {sqrt($low * $high)}]
        set w [expr {2 * acos(-1) * $f}]
        set magnitude [expr {$gain / hypot(1, $w * $tau) * $g / hypot($g + 1e-7, $w * 2e-12)}]
        if {$magnitude > 1} {
            set low $f
        } else {
            set high $f
        }
    }
    set phase [expr {-atan($w * $tau) - atan2($w * 2e-12, $g + 1e-7)}]
    return [expr {180 + $phase * 180 / acos(-1)}]
}

# DC figures of the ideal conveyors with a servo of gain 20
proc dc_expected {base} {
    set errors {}
    set gates {}
    set gains {}
    foreach source {200e-9 1e-6 3e-6 10e-6 30e-6 50e-6} {
        lassign [sense_level $source $base 20] sense gate
        set ideal [expr {$source + 0.4 / 10e6}]
        set drain [expr {$source + $sense / 10e6 + 1e-9}]
        lappend errors [expr {abs($sense - 0.4) * 1e3}]
        lappend gates $gate
        lappend gains [expr {abs($drain / $ideal - 1) * 100}]
    }
    return [list [tcl::mathfunc::max {*}$errors] [tcl::mathfunc::max {*}$gates] \
                [tcl::mathfunc::min {*}$gates] [tcl::mathfunc::max {*}$gains] \
                [lindex $errors 0] [lindex $errors end]]
}

# ---------------------------------------------------------------------------
# Loop bench
# ---------------------------------------------------------------------------
foreach {conveyor tau worst} {conveyor_loop_a.spice 100e-9 pm_200n_deg conveyor_loop_b.spice 2e-9 pm_50u_deg} {
    set figures [run_bench loop_conveyor $conveyor]
    set margins {}
    foreach {name source} {pm_0_deg 0 pm_200n_deg 200e-9 pm_50u_deg 50e-6} {
        set expected [loop_margin $source 3 $tau]
        lappend margins $name $expected
        check "$conveyor $name [figure $figures $name] near [format %.2f $expected]" \
            [near [figure $figures $name] $expected 1.0]
    }
    check "$conveyor lowest margin is $worst" \
        [near [figure $figures pm_min_deg] [dict get $margins $worst] 1.0]
}

set margins_a {}
foreach source {0 200e-9 50e-6} {
    lappend margins_a [loop_margin $source 3 100e-9]
}
check "known margins differ by more than the tolerance" \
    [expr {[tcl::mathfunc::max {*}$margins_a] - [tcl::mathfunc::min {*}$margins_a] > 5}]

set figures [run_bench loop_conveyor conveyor_loop_flat.spice]
check "loop gain below one gives no margin" \
    [expr {![dict exists $figures pm_min_deg] && ![dict exists $figures pm_0_deg]}]

set figures [run_bench loop_conveyor conveyor_loop_positive.spice]
check "positive feedback gives no margin" [expr {![dict exists $figures pm_min_deg]}]

set figures [run_bench loop_conveyor conveyor_garbled.spice]
check "garbled conveyor gives no margin" [expr {![dict size $figures]}]

# ---------------------------------------------------------------------------
# AC bench
# ---------------------------------------------------------------------------
set figures [run_bench conveyor_ac conveyor_ac_fixed.spice]
foreach {name source tolerance} {fin_1u_mhz 1e-6 0.01 fin_50u_mhz 50e-6 0.03} {
    lassign [sense_level $source 0.9 0] sense
    set g [expr {($source + $sense / 10e6) / 0.05}]
    set expected [expr {($g + 1e-7) / (2 * acos(-1) * 2e-12) / 1e6}]
    check "$name [figure $figures $name] near [format %.3f $expected]" \
        [near [figure $figures $name] $expected [expr {$tolerance * $expected}]]
}
check "first-order transfer has no lift" [near [figure $figures fin_1u_peak_db] 0 0.05]

set figures [run_bench conveyor_ac conveyor_garbled.spice]
check "garbled conveyor gives no bandwidth" [expr {![dict size $figures]}]

# ---------------------------------------------------------------------------
# DC bench, worst point first and last
# ---------------------------------------------------------------------------
foreach {conveyor base} {conveyor_dc_first.spice 0.95 conveyor_dc_last.spice 0.75} {
    lassign [dc_expected $base] error high low gain first last
    set figures [run_bench conveyor_dc $conveyor]
    check "$conveyor sense_err_mv near [format %.3f $error]" \
        [near [figure $figures sense_err_mv] $error 0.05]
    check "$conveyor cgg_max_v near [format %.4f $high]" \
        [near [figure $figures cgg_max_v] $high 0.001]
    check "$conveyor cgg_min_v near [format %.4f $low]" \
        [near [figure $figures cgg_min_v] $low 0.001]
    check "$conveyor x_gain_err_pct near [format %.4f $gain]" \
        [near [figure $figures x_gain_err_pct] $gain 0.005]
    check "$conveyor idd_ua_10u near 0.601" [near [figure $figures idd_ua_10u] 0.601 0.002]
    if {$conveyor eq "conveyor_dc_first.spice"} {
        check "$conveyor worst error at 200 nA" [expr {$first > 2 * $last}]
    } else {
        check "$conveyor worst error at 50 uA" [expr {$last > 2 * $first}]
    }
}

set figures [run_bench conveyor_dc conveyor_garbled.spice]
check "garbled conveyor gives no DC figures" [expr {![dict size $figures]}]

# ---------------------------------------------------------------------------
# Power-down and slew benches
# ---------------------------------------------------------------------------
set figures [run_bench conveyor_pd conveyor_pd_held.spice]
set errors {}
foreach source {200e-9 50e-6} {
    set sense 0.45
    for {set step 0} {$step < 50} {incr step} {
        set sense [expr {0.45 + 0.001 * log(1e-6 / ($source + $sense / 10e6))}]
    }
    lappend errors [expr {abs($sense - 0.4) * 1e3}]
}
set expected [tcl::mathfunc::max {*}$errors]
check "ipd_ua [figure $figures ipd_ua] near 0.3" [near [figure $figures ipd_ua] 0.3 0.002]
check "sense_pd_err_mv [figure $figures sense_pd_err_mv] near [format %.2f $expected]" \
    [near [figure $figures sense_pd_err_mv] $expected 0.1]

set figures [run_bench conveyor_slew conveyor_slew_bounded.spice]
check "slew_vus [figure $figures slew_vus] near 2" [near [figure $figures slew_vus] 2.0 0.04]

set figures [run_bench conveyor_pd conveyor_garbled.spice]
check "garbled conveyor gives no power-down figures" [expr {![dict size $figures]}]

if {![info exists env(KEEP)]} { file delete -force $scratch }
finish
