# ---------------------------------------------------------------------------
# measure.tcl  waveform measurements for the bias benches
# ---------------------------------------------------------------------------
# Every procedure raises an error when its input cannot give an answer, so a
# bench whose measurement cannot run exits non-zero instead of printing a value.

# ---------------------------------------------------------------------------
# Reading ngspice wrdata files
# ---------------------------------------------------------------------------
# Expects "set wr_singlescale" and "set wr_vecnames". A complex vector appears
# as two columns of the same name, read here as NAME.re and NAME.im.

proc read_wrdata {path {minimum_rows 2}} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < $minimum_rows + 1} {
        error "$path holds fewer than $minimum_rows data rows"
    }

    # column names
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set names {}
    set index 0
    while {$index < [llength $header]} {
        set name [lindex $header $index]
        if {[string is double -strict $name]} {
            error "$path has no header line"
        }
        if {[lindex $header [expr {$index + 1}]] eq $name} {
            lappend names $name.re $name.im
            incr index 2
        } else {
            lappend names $name
            incr index
        }
    }

    # data rows
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path row $row has [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "$path row $row holds '$value' in column $name"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc column {columns name} {
    if {![dict exists $columns $name]} {
        error "column $name is missing"
    }
    return [dict get $columns $name]
}

# ---------------------------------------------------------------------------
# Transient helpers
# ---------------------------------------------------------------------------
proc rising_crossing {times values level} {
    for {set k 1} {$k < [llength $times]} {incr k} {
        set before [lindex $values [expr {$k - 1}]]
        set after  [lindex $values $k]
        if {$before < $level && $after >= $level} {
            set t0 [lindex $times [expr {$k - 1}]]
            set t1 [lindex $times $k]
            return [expr {$t0 + ($t1 - $t0) * ($level - $before) / ($after - $before)}]
        }
    }
    error "no rising crossing of $level"
}

proc time_average {times values start stop} {
    if {$stop <= $start} {
        error "empty averaging window"
    }
    set area 0.0
    set span 0.0
    for {set k 1} {$k < [llength $times]} {incr k} {
        set t0 [lindex $times [expr {$k - 1}]]
        set t1 [lindex $times $k]
        if {$t1 <= $start || $t0 >= $stop} {
            continue
        }
        set v0 [lindex $values [expr {$k - 1}]]
        set v1 [lindex $values $k]
        set a [expr {max($t0, $start)}]
        set b [expr {min($t1, $stop)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
        set span [expr {$span + $b - $a}]
    }
    if {$span < 0.99 * ($stop - $start)} {
        error "waveform does not cover $start to $stop"
    }
    return [expr {$area / $span}]
}

# Time from start until values stay within band (relative) of the last value.
proc settle_time {times values start band} {
    set final [lindex $values end]
    if {$final == 0.0} {
        error "final value is zero"
    }
    set limit [expr {$band * abs($final)}]
    set last -1
    for {set k 0} {$k < [llength $times]} {incr k} {
        if {[lindex $times $k] < $start} {
            continue
        }
        if {abs([lindex $values $k] - $final) > $limit} {
            set last $k
        }
    }
    if {$last < 0} {
        return 0.0
    }

    # interpolate the entry into the band after the last sample outside it
    set t0 [lindex $times $last]
    set t1 [lindex $times [expr {$last + 1}]]
    set v0 [lindex $values $last]
    set v1 [lindex $values [expr {$last + 1}]]
    set edge [expr {$v0 > $final ? $final + $limit : $final - $limit}]
    set entry [expr {$t0 + ($t1 - $t0) * ($v0 - $edge) / ($v0 - $v1)}]
    return [expr {$entry - $start}]
}

# ---------------------------------------------------------------------------
# Start-up figures
# ---------------------------------------------------------------------------
# Columns: time, v(en), i(vcore) (current out of IB_CORE), i(vdd), v(vset).
# The last tenth of the run must hold IB_CORE within 0.2%, else the final
# value is not trusted.

proc startup_figures {path} {
    set columns [read_wrdata $path]
    set times   [column $columns time]
    set enable  [column $columns v(en)]
    set core    [column $columns i(vcore)]
    set supply  [column $columns i(vdd)]
    set vset    [column $columns v(vset)]

    set high [lindex $enable end]
    if {$high <= 0.5} {
        error "BIAS_EN ends at $high V, not high"
    }
    set edge [rising_crossing $times $enable [expr {0.5 * $high}]]

    set final [lindex $core end]
    if {$final < 0.1e-6} {
        error "IB_CORE ends at $final A, the core did not start"
    }
    set stop [lindex $times end]
    set tail [expr {$stop - 0.1 * ($stop - $edge)}]
    foreach t $times value $core {
        if {$t >= $tail && abs($value - $final) > 0.002 * $final} {
            error "IB_CORE still moves at [format %.3g $t] s, run is too short"
        }
    }

    set settle [settle_time $times $core $edge 0.02]
    set core_peak [tcl::mathfunc::max {*}$core]
    set vset_peak [tcl::mathfunc::max {*}$vset]
    set idd_on  [expr {-[time_average $times $supply [expr {$stop - 1e-6}] $stop]}]
    set idd_off [expr {-[time_average $times $supply [expr {0.5 * $edge}] [expr {0.99 * $edge}]]}]

    return [list \
        settle_us  [expr {$settle * 1e6}] \
        iu_ua      [expr {$final * 1e6}] \
        vset_v     [lindex $vset end] \
        idd_on_ua  [expr {$idd_on * 1e6}] \
        idd_off_ua [expr {$idd_off * 1e6}] \
        iu_peak_ua [expr {$core_peak * 1e6}] \
        vset_peak_v $vset_peak]
}

# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------
# Middlebrook's double injection at the break LOOPA (returned side) and
# LOOPB (driven side). A series source vinj (+ at LOOPB) gives
# Tv = -v(LOOPA) / v(LOOPB). A unit current into LOOPA gives
# Ti = iA / iB with iB = -i(vinj). T = (Tv Ti - 1) / (Tv + Ti + 2) is then
# exact for any loading of the break. T > 0 at DC means negative feedback.

proc complex_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc complex_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "division by zero in loop gain"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc loop_gain {voltage_run current_run} {
    set frequency [column $voltage_run frequency]
    set ar [column $voltage_run v(loopa).re]
    set ai [column $voltage_run v(loopa).im]
    set br [column $voltage_run v(loopb).re]
    set bi [column $voltage_run v(loopb).im]
    set jr [column $current_run i(vinj).re]
    set ji [column $current_run i(vinj).im]
    if {[column $current_run frequency] ne $frequency} {
        error "the two runs have different frequencies"
    }

    set gain {}
    foreach f $frequency var $ar vai $ai vbr $br vbi $bi ir $jr ii $ji {
        set tv [complex_div [list [expr {-$var}] [expr {-$vai}]] [list $vbr $vbi]]
        set ib [list [expr {-$ir}] [expr {-$ii}]]
        set ia [list [expr {1.0 - [lindex $ib 0]}] [expr {-[lindex $ib 1]}]]
        set ti [complex_div $ia $ib]
        set product [complex_mul $tv $ti]
        set numerator [list [expr {[lindex $product 0] - 1.0}] [lindex $product 1]]
        set denominator [list [expr {[lindex $tv 0] + [lindex $ti 0] + 2.0}] \
                              [expr {[lindex $tv 1] + [lindex $ti 1]}]]
        lappend gain [complex_div $numerator $denominator]
    }
    return [list $frequency $gain]
}

# Phase margin as the angle between T and -1 at each unity crossing, the
# smallest one kept. Without a crossing the margin is reported as 180.
proc phase_margin {frequency gain} {
    if {[llength $frequency] < 2 || [llength $frequency] != [llength $gain]} {
        error "loop gain needs matching frequency and gain lists"
    }
    set magnitude {}
    set phase {}
    foreach value $gain {
        lassign $value re im
        lappend magnitude [expr {20.0 * log10(hypot($re, $im))}]
        lappend phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
    }

    set margin 180.0
    set crossover 0.0
    for {set k 1} {$k < [llength $frequency]} {incr k} {
        set m0 [lindex $magnitude [expr {$k - 1}]]
        set m1 [lindex $magnitude $k]
        if {($m0 >= 0.0) == ($m1 >= 0.0)} {
            continue
        }
        set share [expr {$m0 / ($m0 - $m1)}]
        set f0 [lindex $frequency [expr {$k - 1}]]
        set f1 [lindex $frequency $k]
        set f [expr {$f0 * pow($f1 / $f0, $share)}]

        # interpolate the phase along the shorter way round
        set p0 [lindex $phase [expr {$k - 1}]]
        set step [expr {[lindex $phase $k] - $p0}]
        set step [expr {$step - 360.0 * round($step / 360.0)}]
        set p [expr {$p0 + $share * $step}]
        set p [expr {$p - 360.0 * round($p / 360.0)}]
        set pm [expr {180.0 - abs($p)}]
        if {$pm < $margin || $crossover == 0.0} {
            set margin $pm
            set crossover $f
        }
    }
    set peak [tcl::mathfunc::max {*}$magnitude]
    return [list $margin $crossover $peak]
}

proc loop_figures {voltage_path current_path op_path} {
    set operating [read_wrdata $op_path 1]
    set iu [lindex [column $operating i(vcore)] 0]
    if {$iu < 0.1e-6} {
        error "IB_CORE is $iu A at the operating point, the zero-current state"
    }
    lassign [loop_gain [read_wrdata $voltage_path] [read_wrdata $current_path]] frequency gain
    lassign [phase_margin $frequency $gain] margin crossover peak
    return [list \
        pm_deg           $margin \
        ugf_mhz          [expr {$crossover * 1e-6}] \
        gain_peak_db     $peak \
        iu_ua            [expr {$iu * 1e6}]]
}

# ---------------------------------------------------------------------------
# DC figures
# ---------------------------------------------------------------------------
proc span_percent {values reference} {
    if {$reference == 0.0 || [llength $values] < 2} {
        error "span needs two values and a non-zero reference"
    }
    set high [tcl::mathfunc::max {*}$values]
    set low  [tcl::mathfunc::min {*}$values]
    return [expr {100.0 * ($high - $low) / abs($reference)}]
}

# Largest |a/b - 1| in percent, pairwise.
proc worst_ratio_error {numerators denominators} {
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

# Slope of values against scale at point, from the samples either side.
proc slope_at {scale values point} {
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

# Columns: dc_op i(vcore) v(vset); dc_pin v-sweep i(vpre) i(vcore);
# dc_supply v-sweep i(vcore); dc_temperature temp-sweep v(vset).
proc dc_figures {op_path pin_path supply_path temperature_path} {
    set operating [read_wrdata $op_path 1]
    set iu   [lindex [column $operating i(vcore)] 0]
    set vset [lindex [column $operating v(vset)] 0]
    if {$iu < 0.1e-6} {
        error "IB_CORE is $iu A at the operating point, the zero-current state"
    }

    set pin [read_wrdata $pin_path]
    set output_error [worst_ratio_error [column $pin i(vpre)] [column $pin i(vcore)]]

    set supply [read_wrdata $supply_path]
    set supply_span [span_percent [column $supply i(vcore)] $iu]

    set temperature [read_wrdata $temperature_path]
    set scale [lindex [dict keys $temperature] 0]
    set temperatures [dict get $temperature $scale]
    set levels [column $temperature v(vset)]
    set slope [slope_at $temperatures $levels 40.0]
    if {[lindex $temperatures 0] != 0.0 || [lindex $temperatures end] != 85.0} {
        error "temperature sweep must run from 0 to 85 C"
    }

    return [list \
        iu_ua                [expr {$iu * 1e6}] \
        vset_v               $vset \
        iu_supply_pct        $supply_span \
        out_err_pct          $output_error \
        vset_slope_40c_mv_k  [expr {$slope * 1e3}] \
        vset_0c_v            [lindex $levels 0] \
        vset_85c_v           [lindex $levels end]]
}

proc print_figures {figures} {
    foreach {name value} $figures {
        puts [format "%s = %.5g" $name $value]
    }
}
