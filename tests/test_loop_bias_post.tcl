# ---------------------------------------------------------------------------
# test_loop_bias_post.tcl  double-injection loop gain of the bias loop
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts loop_bias_post.tcl]
source [file join $root tests check.tcl]
source [file join $root tests tables.tcl]
set cases [file join $root tests cases]

proc mul {a b} { return [acfigures::complex_mul $a $b] }
proc div {a b} { return [acfigures::complex_div $a $b] }

# Tv and Ti at each frequency, written as the two runs of the bench: with
# vB - vA = 1, vB = 1/(1+Tv); with a unit current into A, iB = 1/(1+Ti).
proc loop_case {name frequency tv ti} {
    set voltage {}
    set current {}
    foreach f $frequency v $tv i $ti {
        set vb [div {1.0 0.0} [list [expr {1.0 + [lindex $v 0]}] [lindex $v 1]]]
        set va [mul [list [expr {-[lindex $v 0]}] [expr {-[lindex $v 1]}]] $vb]
        set ib [div {1.0 0.0} [list [expr {1.0 + [lindex $i 0]}] [lindex $i 1]]]
        lappend voltage [list $f {*}$va {*}$vb]
        lappend current [list $f [expr {-[lindex $ib 0]}] [expr {-[lindex $ib 1]}]]
    }
    return [list \
        [scratch $name/loop_voltage.txt [table_text {frequency v(loopa) v(loopa) v(loopb) v(loopb)} $voltage]] \
        [scratch $name/loop_current.txt [table_text {frequency i(vinj) i(vinj)} $current]]]
}

proc log_frequencies {start stop per_decade} {
    set result {}
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set n 0} {$n <= $count} {incr n} {
        lappend result [expr {$start * pow(10.0, double($n) / $per_decade)}]
    }
    return $result
}

# T = sign a0 / ((1 + jf/f1)(1 + jf/f2))
proc two_pole {frequency a0 f1 f2 sign} {
    set result {}
    foreach f $frequency {
        set d [mul [list 1.0 [expr {$f / $f1}]] [list 1.0 [expr {$f / $f2}]]]
        lappend result [div [list [expr {$sign * $a0}] 0.0] $d]
    }
    return $result
}

# largest |T - expected| over the sweep, relative to scale
proc worst_error {rows expected scale} {
    set worst 0.0
    foreach row $rows reference $expected {
        set error [expr {hypot([lindex $row 1] - [lindex $reference 0], [lindex $row 2] - [lindex $reference 1])}]
        set worst [expr {max($worst, $error / $scale)}]
    }
    return $worst
}

# node A: admittance YA and a transconductor g driven by B; node B: YB.
# T = -g / (YA + YB), Tv = (YB - g) / YA, Ti = (YA - g) / YB.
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
    lappend expected [div [list [expr {-[lindex $g 0]}] 0.0] $sum]
    lappend tv [div [list [expr {[lindex $yb 0] - [lindex $g 0]}] [lindex $yb 1]] $ya]
    lappend ti [div [list [expr {[lindex $ya 0] - [lindex $g 0]}] [lindex $ya 1]] $yb]
}
lassign [loop_case exact $frequency $tv $ti] voltage current
set rows [acfigures::loop_gain [wrdata::named $voltage] [wrdata::named $current] loopa loopb vinj]
check "double injection undoes the loading" [expr {[worst_error $rows $expected [expr {15.0 / 41.0}]] < 1e-6}]
check "loaded T at DC is 15/41"            [expr {abs([lindex $rows 0 1] - 15.0 / 41.0) < 1e-6}]

# the formula is symmetric in Tv and Ti: the two runs may come in either order
lassign [loop_case swapped $frequency $ti $tv] voltage current
set rows [acfigures::loop_gain [wrdata::named $voltage] [wrdata::named $current] loopa loopb vinj]
check "swapped injections give the same T" [expr {[worst_error $rows $expected [expr {15.0 / 41.0}]] < 1e-6}]

# the same loop in ngspice (cases/loop_known.sp: YA = 40 uS + s 1 pF)
set folder [file dirname [scratch ngspice/loop_known.sp [read [set channel [open [file join $cases loop_known.sp]]]][close $channel]]]
set here [pwd]
cd $folder
set status [catch {exec ngspice -b loop_known.sp 2>@1} output]
cd $here
check "ngspice ran" [expr {$status == 0}]
if {$status == 0} {
    set rows [acfigures::loop_gain [wrdata::named [file join $folder loop_voltage.txt]] \
                                   [wrdata::named [file join $folder loop_current.txt]] loopa loopb vinj]
    set expected {}
    foreach row $rows {
        set w [expr {2 * acos(-1) * [lindex $row 0]}]
        lappend expected [div {15e-6 0.0} [list 41e-6 [expr {$w * 3e-12}]]]
    }
    check "ngspice loop matches its known gain" [expr {[worst_error $rows $expected 0.366] < 1e-4}]
} else {
    puts $output
}

lassign [loop_case grid_a {1e3 1e4} {{0.5 0} {0.5 0}} {{1e12 0} {1e12 0}}] voltage current_a
lassign [loop_case grid_b {1e3 2e4} {{0.5 0} {0.5 0}} {{1e12 0} {1e12 0}}] unused current_b
fails "runs on different grids" {acfigures::loop_gain [wrdata::named $voltage] [wrdata::named $current_b] loopa loopb vinj} \
    "the two runs have different frequencies"

# figures of a known loop: two poles at 1 Hz and 1 MHz crossing at 1 MHz, 45 degrees
set frequency [log_frequencies 1 1e9 20]
set a0 [expr {sqrt(2.0) * sqrt(1.0 + 1e12)}]
set gain [two_pole $frequency $a0 1.0 1e6 1.0]
set large {}
foreach value $gain { lappend large {1e12 0.0} }
lassign [loop_case known $frequency $gain $large] voltage current
scratch known/loop_op.txt [table_text {vdd i(vcore)} {{1.2 1.5e-6}}]
array set figure [loop_bias_post::figures $voltage $current [file join [file dirname $voltage] loop_op.txt]]
check "known margin 45"        [expr {abs($figure(pm_deg) - 45.0) < 0.5}]
check "known crossing 1 MHz"   [expr {abs($figure(ugf_mhz) - 1.0) < 0.02}]
check "known peak is DC gain"  [expr {abs($figure(gain_peak_db) - 20 * log10($a0 / sqrt(2.0))) < 0.01}]
check "known current"          [expr {abs($figure(iu_ua) - 1.5) < 1e-9}]

# the bias loop: positive feedback below one, no crossing
set frequency [log_frequencies 1e3 1e10 10]
set gain [two_pole $frequency 0.335 1e6 1e8 -1.0]
set large {}
foreach value $gain { lappend large {1e12 0.0} }
lassign [loop_case below $frequency $gain $large] voltage current
scratch below/loop_op.txt [table_text {vdd i(vcore)} {{1.2 1.5e-6}}]
array set figure [loop_bias_post::figures $voltage $current [file join [file dirname $voltage] loop_op.txt]]
check "gain below one reads 180" [expr {$figure(pm_deg) == 180.0 && $figure(ugf_mhz) == 0.0}]
check "peak -9.5 dB"             [expr {abs($figure(gain_peak_db) - 20 * log10(0.335)) < 0.01}]

fails "zero-current state" {loop_bias_post::figures $voltage $current [file join $cases loop_op_off.txt]} \
    "*the zero-current state"
scratch below/loop_op_ok.txt [table_text {vdd i(vcore)} {{1.2 1.5e-6}}]
fails "missing voltage run" {loop_bias_post::figures [file join $cases no_such_file.txt] $current \
    [file join [file dirname $voltage] loop_op_ok.txt]} "cannot read *no_such_file.txt"
fails "current run lacks its column" {loop_bias_post::figures $voltage $voltage \
    [file join [file dirname $voltage] loop_op_ok.txt]} "column i(vinj).re is missing"

# the post as sign-off runs it
set status [catch {exec tclsh [file join $root scripts loop_bias_post.tcl] [file dirname $voltage] 2>@1} output]
check "post prints four figures" [expr {$status == 0 && $output eq "pm_deg = 180\nugf_mhz = 0\ngain_peak_db = -9.4991\niu_ua = 1.5"}]
set status [catch {exec tclsh [file join $root scripts loop_bias_post.tcl] $cases 2>@1} output]
check "post without its runs exits 1" [expr {$status == 1 && [string match "loop_bias: *" $output]}]

finish
