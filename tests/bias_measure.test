# ---------------------------------------------------------------------------
# bias_measure.test  tests of the bias bench measurements
# ---------------------------------------------------------------------------
# Run with: tclsh tests/bias_measure.test (exits 1 on any failure)

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches measure.tcl]
set cases [file join $here cases]
set scratch [file join [temporaryDirectory] bias_measure_[pid]]
file mkdir $scratch

# ---------------------------------------------------------------------------
# Synthetic waveforms
# ---------------------------------------------------------------------------
proc write_table {name header rows} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel " [join $header { }]"
    foreach row $rows {
        set text {}
        foreach value $row {
            append text [format " %.9e" $value]
        }
        puts $channel $text
    }
    close $channel
    return $path
}

# BIAS_EN ramps from 100 ns to 120 ns. IB_CORE rises as 1.5 uA (1 - exp(-t/tau))
# from the 50% point at 110 ns, so it settles within 2% after tau ln(50).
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
    return [write_table $name {time v(en) i(vcore) i(vdd) v(vset)} $rows]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# T given as a list of {re im} at each frequency, written as the two runs
# that the loop bench produces: with vB - vA = 1, vB = 1/(1+Tv); with a unit
# current into A, iB = 1/(1+Ti).
proc loop_case {name frequency tv ti} {
    set voltage {}
    set current {}
    foreach f $frequency v $tv i $ti {
        set vb [complex_div {1.0 0.0} [list [expr {1.0 + [lindex $v 0]}] [lindex $v 1]]]
        set va [complex_mul [list [expr {-[lindex $v 0]}] [expr {-[lindex $v 1]}]] $vb]
        set ib [complex_div {1.0 0.0} [list [expr {1.0 + [lindex $i 0]}] [lindex $i 1]]]
        lappend voltage [list $f {*}$va {*}$vb]
        lappend current [list $f [expr {-[lindex $ib 0]}] [expr {-[lindex $ib 1]}]]
    }
    return [list \
        [write_table ${name}_voltage.txt {frequency v(loopa) v(loopa) v(loopb) v(loopb)} $voltage] \
        [write_table ${name}_current.txt {frequency i(vinj) i(vinj)} $current]]
}

proc log_frequencies {start stop per_decade} {
    set result {}
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set n 0} {$n <= $count} {incr n} {
        lappend result [expr {$start * pow(10.0, double($n) / $per_decade)}]
    }
    return $result
}

# Two poles: T = a0 / ((1 + jf/f1)(1 + jf/f2)), scaled by sign.
proc two_pole {frequency a0 f1 f2 sign} {
    set result {}
    foreach f $frequency {
        set d [complex_mul [list 1.0 [expr {$f / $f1}]] [list 1.0 [expr {$f / $f2}]]]
        lappend result [complex_div [list [expr {$sign * $a0}] 0.0] $d]
    }
    return $result
}

# Given T, choose Tv = T and Ti large, which the exact formula must undo.
proc ideal_break {gain} {
    set ti {}
    foreach value $gain {
        lappend ti {1e12 0.0}
    }
    return $ti
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
test read-complex {a repeated name becomes real and imaginary columns} -body {
    set columns [read_wrdata [file join $cases wrdata_complex.txt]]
    list [column $columns v(loopa).re] [column $columns v(loopb).im]
} -result {{2.00000000e-01 1.90000000e-01} {0.00000000e+00 1.00000000e-03}}

test read-missing-file {a missing file fails} -body {
    read_wrdata [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {cannot read *}

test read-garbled {a non-numeric field fails} -body {
    read_wrdata [file join $cases startup_garbled.txt]
} -returnCodes error -match glob -result {*row 3 holds '1.0000000X-06'*}

test read-short-row {a row with a missing field fails} -body {
    read_wrdata [file join $cases startup_short_row.txt]
} -returnCodes error -match glob -result {*row 3 has 4 fields, expected 5}

test read-no-header {a file without its header fails} -body {
    read_wrdata [file join $cases startup_no_header.txt]
} -returnCodes error -result "[file join $cases startup_no_header.txt] has no header line"

test column-missing {a missing column fails} -body {
    startup_figures [file join $cases startup_no_vset.txt]
} -returnCodes error -result {column v(vset) is missing}

# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------
test startup-known {exponential start-up settles after tau ln 50} -body {
    array set figure [startup_figures [startup_case known.txt]]
    list [near $figure(settle_us) [expr {0.1 * log(50)}] 0.002] \
         [near $figure(iu_ua) 1.5 1e-6] \
         [near $figure(vset_v) 0.4 1e-9] \
         [near $figure(idd_on_ua) 10.0 1e-6] \
         [near $figure(idd_off_ua) 0.01 1e-6] \
         [near $figure(iu_peak_ua) 1.5 1e-6] \
         [near $figure(vset_peak_v) 0.4 1e-9]
} -result {1 1 1 1 1 1 1}

test startup-slower {twice the time constant gives twice the settling} -body {
    array set figure [startup_figures [startup_case slow.txt -tau 200e-9]]
    near $figure(settle_us) [expr {0.2 * log(50)}] 0.002
} -result 1

test startup-falling-enable {a falling enable edge fails} -body {
    startup_figures [startup_case falling.txt -enable fall]
} -returnCodes error -match glob -result {*BIAS_EN ends at 0*}

test startup-dead {a core that never starts fails} -body {
    startup_figures [startup_case dead.txt -final 1e-12]
} -returnCodes error -match glob -result {*the core did not start}

test startup-drifting {a current still moving at the end fails} -body {
    startup_figures [startup_case drift.txt -drift 0.1]
} -returnCodes error -match glob -result {*run is too short}

test settle-last-excursion-high {the later excursion decides, from above} -body {
    set times {0 1 2 3 4 5 6 7 8}
    set values {0 0.5 0.9 1.0 1.0 1.1 1.0 1.0 1.0}
    format %.4f [settle_time $times $values 0 0.02]
} -result 5.8000

test settle-last-excursion-low {the later excursion decides, from below} -body {
    set times {0 1 2 3 4 5 6 7 8}
    set values {0 1.1 1.0 1.0 1.0 0.5 1.0 1.0 1.0}
    format %.4f [settle_time $times $values 0 0.02]
} -result 5.9600

# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------
test loop-exact {the double injection recovers T under heavy loading} -body {
    # node A: admittance YA and a transconductor g, node B: admittance YB
    set frequency [log_frequencies 1e3 1e9 10]
    set expected {}
    set tv {}
    set ti {}
    foreach f $frequency {
        set w [expr {2 * acos(-1) * $f}]
        set ya [list 40e-6 [expr {$w * 5e-12}]]
        set yb [list 1e-6 [expr {$w * 2e-12}]]
        set g {-15e-6 0.0}
        set sum [list [expr {[lindex $ya 0] + [lindex $yb 0]}] [expr {[lindex $ya 1] + [lindex $yb 1]}]]
        lappend expected [complex_div $g $sum]
        lappend tv [complex_div [list [expr {[lindex $g 0] + [lindex $yb 0]}] [lindex $yb 1]] $ya]
        lappend ti [complex_div [list [expr {[lindex $g 0] + [lindex $ya 0]}] [lindex $ya 1]] $yb]
    }
    lassign [loop_case exact $frequency $tv $ti] voltage current
    lassign [loop_gain [read_wrdata $voltage] [read_wrdata $current]] frequency gain
    set worst 0.0
    foreach value $gain reference $expected {
        set error [expr {hypot([lindex $value 0] - [lindex $reference 0], [lindex $value 1] - [lindex $reference 1])}]
        set worst [expr {max($worst, $error / hypot(-15e-6 / 41e-6, 0))}]
    }
    expr {$worst < 1e-6}
} -result 1

test loop-ngspice {ngspice double injection on a loaded loop matches its known gain} -body {
    set directory [file join $::scratch ngspice]
    file mkdir $directory
    file copy -force [file join $::cases loop_known.sp] $directory
    set here [pwd]
    cd $directory
    set status [catch {exec ngspice -b loop_known.sp 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed: $output"
    }
    lassign [loop_gain [read_wrdata [file join $directory loop_voltage.txt]] \
                       [read_wrdata [file join $directory loop_current.txt]]] frequency gain
    set worst 0.0
    foreach f $frequency value $gain {
        set w [expr {2 * acos(-1) * $f}]
        set reference [complex_div {15e-6 0.0} [list 41e-6 [expr {$w * 3e-12}]]]
        set error [expr {hypot([lindex $value 0] - [lindex $reference 0], [lindex $value 1] - [lindex $reference 1])}]
        set worst [expr {max($worst, $error / 0.366)}]
    }
    expr {$worst < 1e-4}
} -result 1

test loop-different-frequencies {runs on different grids fail} -body {
    lassign [loop_case grid_a {1e3 1e4} {{0.5 0} {0.5 0}} {{1e12 0} {1e12 0}}] voltage current_a
    lassign [loop_case grid_b {1e3 2e4} {{0.5 0} {0.5 0}} {{1e12 0} {1e12 0}}] unused current_b
    loop_gain [read_wrdata $voltage] [read_wrdata $current_b]
} -returnCodes error -result {the two runs have different frequencies}

test margin-45 {two poles crossing at the second pole give 45 degrees} -body {
    set frequency [log_frequencies 1 1e9 20]
    set a0 [expr {sqrt(2.0) * sqrt(1.0 + 1e12)}]
    set gain [two_pole $frequency $a0 1.0 1e6 1.0]
    lassign [phase_margin $frequency $gain] margin crossover peak
    list [near $margin 45.0 0.5] [near [expr {$crossover * 1e-6}] 1.0 0.02]
} -result {1 1}

test margin-positive-feedback {the same loop with its sign swapped gives 135 degrees} -body {
    set frequency [log_frequencies 1 1e9 20]
    set a0 [expr {sqrt(2.0) * sqrt(1.0 + 1e12)}]
    set gain [two_pole $frequency $a0 1.0 1e6 -1.0]
    near [lindex [phase_margin $frequency $gain] 0] 135.0 0.5
} -result 1

test margin-no-crossing {a loop gain below one reports 180 and no crossover} -body {
    set frequency [log_frequencies 1e3 1e9 20]
    set gain [two_pole $frequency 0.3 1e6 1e8 -1.0]
    lassign [phase_margin $frequency $gain] margin crossover peak
    list $margin $crossover [near $peak [expr {20 * log10(0.3)}] 0.01]
} -result {180.0 0.0 1}

# |T| rises through one and falls through one again, with the phase at
# each crossing set by hand. The smaller margin must win in either order.
proc two_crossings {first second} {
    set frequency {1e3 1e4 1e5 1e6 1e7}
    set magnitude {0.5 2.0 2.0 0.5 0.5}
    set phase [list $first $first $second $second $second]
    set gain {}
    foreach m $magnitude p $phase {
        set radians [expr {$p * acos(-1) / 180.0}]
        lappend gain [list [expr {$m * cos($radians)}] [expr {$m * sin($radians)}]]
    }
    return [list $frequency $gain]
}

test margin-worst-first {the worse crossing first} -body {
    lassign [two_crossings -150.0 -100.0] frequency gain
    format %.3f [lindex [phase_margin $frequency $gain] 0]
} -result 30.000

test margin-worst-second {the worse crossing second} -body {
    lassign [two_crossings -100.0 -150.0] frequency gain
    format %.3f [lindex [phase_margin $frequency $gain] 0]
} -result 30.000

test loop-zero-state {an operating point in the zero-current state fails} -body {
    lassign [loop_case zero {1e3 1e4} {{0.3 0} {0.3 0}} {{1e12 0} {1e12 0}}] voltage current
    loop_figures $voltage $current [file join $cases loop_op_off.txt]
} -returnCodes error -match glob -result {*the zero-current state}

test loop-figures {figures from a known loop} -body {
    set frequency [log_frequencies 1 1e9 20]
    set a0 [expr {sqrt(2.0) * sqrt(1.0 + 1e12)}]
    set gain [two_pole $frequency $a0 1.0 1e6 1.0]
    lassign [loop_case known $frequency $gain [ideal_break $gain]] voltage current
    set operating [write_table known_op.txt {vdd i(vcore)} {{1.2 1.5e-6}}]
    array set figure [loop_figures $voltage $current $operating]
    list [near $figure(pm_deg) 45.0 0.5] [near $figure(ugf_mhz) 1.0 0.02] [near $figure(iu_ua) 1.5 1e-9]
} -result {1 1 1}

# ---------------------------------------------------------------------------
# DC figures
# ---------------------------------------------------------------------------
test span-known {span of a sweep in percent of the reference} -body {
    format %.3f [span_percent {1.49 1.50 1.52} 1.5]
} -result 2.000

test span-no-reference {a zero reference fails} -body {
    span_percent {1.0 2.0} 0.0
} -returnCodes error -match glob -result {span needs*}

test ratio-worst-first {the worst ratio is found when it comes first} -body {
    format %.3f [worst_ratio_error {1.03 0.99 1.0} {1.0 1.0 1.0}]
} -result 3.000

test ratio-worst-last {the worst ratio is found when it comes last} -body {
    format %.3f [worst_ratio_error {1.0 1.01 0.96} {1.0 1.0 1.0}]
} -result 4.000

test ratio-length {lists of different length fail} -body {
    worst_ratio_error {1.0 1.0} {1.0}
} -returnCodes error -result {ratio needs two lists of the same length}

test slope-known {slope of a line through the point, rising and falling} -body {
    set scale {0 10 20 30 40 50 60}
    set rising {}
    set falling {}
    foreach x $scale {
        lappend rising [expr {0.4 + 0.5e-3 * $x}]
        lappend falling [expr {0.4 - 2e-3 * $x}]
    }
    list [format %.6f [slope_at $scale $rising 40.0]] [format %.6f [slope_at $scale $falling 45.0]]
} -result {0.000500 -0.002000}

test slope-outside {a point outside the sweep fails} -body {
    slope_at {0 10 20} {1 2 3} 40.0
} -returnCodes error -result {40.0 lies outside the sweep}

test dc-figures {figures from known sweeps} -body {
    set operating [write_table dc_op.txt {vdd i(vcore) v(vset)} {{1.2 1.5e-6 0.4}}]
    set pin [write_table dc_pin.txt {v-sweep i(vpre) i(vcore)} {{0.3 1.503e-6 1.5e-6} {0.6 1.497e-6 1.5e-6}}]
    set supply [write_table dc_supply.txt {v-sweep i(vcore)} {{1.08 1.494e-6} {1.32 1.503e-6}}]
    set rows {}
    foreach t {0 20 40 60 80 85} {
        lappend rows [list $t [expr {0.38 + 0.5e-3 * $t}]]
    }
    set temperature [write_table dc_temperature.txt {temp-sweep v(vset)} $rows]
    array set figure [dc_figures $operating $pin $supply $temperature]
    list [format %.3f $figure(out_err_pct)] [format %.3f $figure(iu_supply_pct)] \
         [format %.3f $figure(vset_slope_40c_mv_k)] [format %.3f $figure(vset_0c_v)] \
         [format %.4f $figure(vset_85c_v)]
} -result {0.200 0.600 0.500 0.380 0.4225}

test dc-short-temperature {a temperature sweep short of 85 C fails} -body {
    set operating [write_table dc_op3.txt {vdd i(vcore) v(vset)} {{1.2 1.5e-6 0.4}}]
    set pin [write_table dc_pin3.txt {v-sweep i(vpre) i(vcore)} {{0.3 1.5e-6 1.5e-6} {0.6 1.5e-6 1.5e-6}}]
    set supply [write_table dc_supply3.txt {v-sweep i(vcore)} {{1.08 1.5e-6} {1.32 1.5e-6}}]
    set temperature [write_table dc_temperature3.txt {temp-sweep v(vset)} {{0 0.38} {20 0.39} {40 0.40} {60 0.41}}]
    dc_figures $operating $pin $supply $temperature
} -returnCodes error -result {temperature sweep must run from 0 to 85 C}

test dc-missing-column {a sweep without its column fails} -body {
    set operating [write_table dc_op2.txt {vdd i(vcore) v(vset)} {{1.2 1.5e-6 0.4}}]
    set pin [write_table dc_pin2.txt {v-sweep i(vcore)} {{0.3 1.5e-6} {0.6 1.5e-6}}]
    dc_figures $operating $pin $pin $pin
} -returnCodes error -result {column i(vpre) is missing}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
