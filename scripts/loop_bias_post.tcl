# ---------------------------------------------------------------------------
# loop_bias_post.tcl  phase margin of the beta-multiplier loop
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/loop_bias_post.tcl DIR
# Reads what benches/loop_bias.sp writes with wr_vecnames in DIR:
# loop_op.txt (i(vcore) at the operating point), loop_voltage.txt
# (v(loopa), v(loopb) with the series injection) and loop_current.txt
# (i(vinj) with the shunt injection). Prints pm_deg, ugf_mhz, gain_peak_db
# and iu_ua; exits 1 on any bad input. The beta multiplier is positive
# feedback with a loop gain below one, whose margin reads 180 at zero
# frequency.

set here [file dirname [file normalize [info script]]]
source [file join $here acfigures.tcl]
source [file join $here figures.tcl]

namespace eval loop_bias_post {}

proc loop_bias_post::figures {voltage_path current_path op_path} {
    set operating [wrdata::named $op_path 1]
    set iu [lindex [wrdata::column $operating i(vcore)] 0]
    if {$iu < 0.1e-6} {
        error "IB_CORE is $iu A at the operating point, the zero-current state"
    }
    set rows [acfigures::loop_gain [wrdata::named $voltage_path] [wrdata::named $current_path] \
        loopa loopb vinj]
    acfigures::check_rows $voltage_path $rows
    lassign [acfigures::phase_margin $rows] margin crossing peak
    return [list \
        pm_deg       $margin \
        ugf_mhz      [expr {$crossing * 1e-6}] \
        gain_peak_db $peak \
        iu_ua        [expr {$iu * 1e6}]]
}

if {[info exists argv0] && [file tail $argv0] eq "loop_bias_post.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: loop_bias_post.tcl DIR"
        exit 1
    }
    set folder [lindex $argv 0]
    figures::post loop_bias {
        loop_bias_post::figures [file join $folder loop_voltage.txt] \
            [file join $folder loop_current.txt] [file join $folder loop_op.txt]
    }
}
