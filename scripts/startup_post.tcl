# ---------------------------------------------------------------------------
# startup_post.tcl  start-up figures of the bias block
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/startup_post.tcl DIR
# Reads DIR/startup.txt, written by benches/startup.sp with wr_vecnames:
# time, v(en), i(vcore) (current out of IB_CORE), i(vdd), v(vset). Prints
# settle_us, iu_ua, vset_v, idd_on_ua, idd_off_ua, iu_peak_ua and
# vset_peak_v; exits 1 on any bad input.

set here [file dirname [file normalize [info script]]]
source [file join $here wrdata.tcl]
source [file join $here transient.tcl]
source [file join $here figures.tcl]

namespace eval startup_post {}

# The last tenth of the run after the enable edge must hold IB_CORE within
# 0.2%, else the final value is not trusted.
proc startup_post::figures {path} {
    set table   [wrdata::named $path]
    set times   [wrdata::column $table time]
    set enable  [wrdata::column $table v(en)]
    set core    [wrdata::column $table i(vcore)]
    set supply  [wrdata::column $table i(vdd)]
    set vset    [wrdata::column $table v(vset)]

    set high [lindex $enable end]
    if {$high <= 0.5} {
        error "BIAS_EN ends at $high V, not high"
    }
    set edge [transient::rising_crossing $times $enable [expr {0.5 * $high}]]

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

    set settle [transient::settle_time $times $core $edge 0.02]
    set core_peak [tcl::mathfunc::max {*}$core]
    set vset_peak [tcl::mathfunc::max {*}$vset]
    set idd_on  [expr {-[transient::average $times $supply [expr {$stop - 1e-6}] $stop]}]
    set idd_off [expr {-[transient::average $times $supply [expr {0.5 * $edge}] [expr {0.99 * $edge}]]}]

    return [list \
        settle_us   [expr {$settle * 1e6}] \
        iu_ua       [expr {$final * 1e6}] \
        vset_v      [lindex $vset end] \
        idd_on_ua   [expr {$idd_on * 1e6}] \
        idd_off_ua  [expr {$idd_off * 1e6}] \
        iu_peak_ua  [expr {$core_peak * 1e6}] \
        vset_peak_v $vset_peak]
}

if {[info exists argv0] && [file tail $argv0] eq "startup_post.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: startup_post.tcl DIR"
        exit 1
    }
    figures::post startup {
        startup_post::figures [file join [lindex $argv 0] startup.txt]
    }
}
