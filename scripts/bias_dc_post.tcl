# ---------------------------------------------------------------------------
# bias_dc_post.tcl  DC figures of the bias block
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/bias_dc_post.tcl DIR ?UNITS?
# Reads the four tables that benches/bias_dc.sp writes with wr_vecnames in
# DIR: dc_op.txt (i(vcore), v(vset)), dc_pin.txt (v-sweep, i(vpre),
# i(vcore)), dc_supply.txt (v-sweep, i(vcore)) and dc_temperature.txt
# (temp-sweep, v(vset)). Prints iu_ua, vset_v, iu_supply_pct, out_err_pct,
# vset_slope_40c_mv_k, vset_0c_v and vset_85c_v; exits 1 on any bad input.
# IB_CORE carries UNITS units of IU (default 1); iu_ua and the output ratio
# are taken per unit.

set here [file dirname [file normalize [info script]]]
source [file join $here wrdata.tcl]
source [file join $here figures.tcl]

namespace eval bias_dc_post {}

# (max - min) of values in percent of |reference|
proc bias_dc_post::span_percent {values reference} {
    if {$reference == 0.0 || [llength $values] < 2} {
        error "span needs two values and a non-zero reference"
    }
    set high [tcl::mathfunc::max {*}$values]
    set low  [tcl::mathfunc::min {*}$values]
    return [expr {100.0 * ($high - $low) / abs($reference)}]
}

# Largest |a/b - 1| in percent, pairwise
proc bias_dc_post::worst_ratio_error {numerators denominators} {
    if {[llength $numerators] != [llength $denominators] || [llength $numerators] == 0} {
        error "ratio needs two lists of the same length"
    }
    set worst 0.0
    foreach a $numerators b $denominators {
        if {$b == 0.0} {
            error "ratio to a zero value"
        }
        set worst [expr {max($worst, abs($a / $b - 1.0))}]
    }
    return [expr {100.0 * $worst}]
}

# Slope of values against a rising scale at point, from the samples either side
proc bias_dc_post::slope_at {scale values point} {
    if {[llength $scale] != [llength $values]} {
        error "slope needs as many values as scale points"
    }
    for {set k 1} {$k < [llength $scale] - 1} {incr k} {
        if {[lindex $scale $k] >= $point} {
            set left  [expr {$k - 1}]
            set right [expr {[lindex $scale $k] == $point ? $k + 1 : $k}]
            return [expr {([lindex $values $right] - [lindex $values $left]) /
                          ([lindex $scale $right] - [lindex $scale $left])}]
        }
    }
    error "$point lies outside the sweep"
}

proc bias_dc_post::figures {op_path pin_path supply_path temperature_path {units 1}} {
    if {![string is integer -strict $units] || $units < 1} {
        error "bad unit count $units"
    }
    set operating [wrdata::named $op_path 1]
    set iu   [expr {[lindex [wrdata::column $operating i(vcore)] 0] / $units}]
    set vset [lindex [wrdata::column $operating v(vset)] 0]
    if {$iu < 0.1e-6} {
        error "IB_CORE is $iu A at the operating point, the zero-current state"
    }

    set pin [wrdata::named $pin_path]
    set per_unit {}
    foreach value [wrdata::column $pin i(vcore)] {
        lappend per_unit [expr {$value / $units}]
    }
    set output_error [bias_dc_post::worst_ratio_error [wrdata::column $pin i(vpre)] $per_unit]

    set supply [wrdata::named $supply_path]
    set supply_span [bias_dc_post::span_percent [wrdata::column $supply i(vcore)] $iu]

    set temperature [wrdata::named $temperature_path]
    set temperatures [wrdata::column $temperature temp-sweep]
    set levels [wrdata::column $temperature v(vset)]
    if {[lindex $temperatures 0] != 0.0 || [lindex $temperatures end] != 85.0} {
        error "temperature sweep must run from 0 to 85 C"
    }
    set slope [bias_dc_post::slope_at $temperatures $levels 40.0]

    return [list \
        iu_ua                [expr {$iu * 1e6}] \
        vset_v               $vset \
        iu_supply_pct        $supply_span \
        out_err_pct          $output_error \
        vset_slope_40c_mv_k  [expr {$slope * 1e3}] \
        vset_0c_v            [lindex $levels 0] \
        vset_85c_v           [lindex $levels end]]
}

if {[info exists argv0] && [file tail $argv0] eq "bias_dc_post.tcl"} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: bias_dc_post.tcl DIR ?UNITS?"
        exit 1
    }
    set folder [lindex $argv 0]
    set units [expr {[llength $argv] == 2 ? [lindex $argv 1] : 1}]
    figures::post bias_dc {
        bias_dc_post::figures [file join $folder dc_op.txt] [file join $folder dc_pin.txt] \
            [file join $folder dc_supply.txt] [file join $folder dc_temperature.txt] $units
    }
}
