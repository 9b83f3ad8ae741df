# ---------------------------------------------------------------------------
# model_bench.tcl  block fits, model and transistor cutoff at one corner
# ---------------------------------------------------------------------------
# Run by signoff as the model bench, from the project's root, with the
# SIGNOFF_ variables set. The decks of benches/model run in SIGNOFF_DIR;
# the figures go to standard output.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]

namespace eval bench {
    variable folder ""
    variable includes {}
}

proc bench::run {name extra outputs} {
    variable folder
    variable includes
    deck::run [file join $model::decks $name.sp] $folder $includes $extra $outputs
}

proc bench::path {name} {
    variable folder
    return [file join $folder $name]
}

proc bench::main {} {
    variable folder
    variable includes
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT PDK} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set includes [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    set iin 1e-6
    set rsrc 10e6
    set law_low 0.5e-6

    # -----------------------------------------------------------------------
    # Block fits
    # -----------------------------------------------------------------------
    # bias block
    bench::run bias {} {bias.dat bias.ns}
    lassign [deck::op_values [bench::path bias.dat] 3] ib_core ib_conv vset
    set iu [expr {$ib_core / 2.0}]
    if {$iu <= 0} {
        error "bias block gives no current"
    }

    # element laws; the log law is fitted from the elements' current at
    # 1 uA input up, since it bends away below that at the fast corner
    bench::run element [list ".param iu = $iu"] {element.dat}
    set law_currents {}
    set law_vebs {}
    set int_currents {}
    set int_vebs {}
    foreach row [wrdata::columns [bench::path element.dat] {1 2 3 4} 20] {
        lassign $row current veb int_current int_veb
        if {$current >= $law_low} {
            lappend law_currents $current
            lappend law_vebs $veb
        }
        lappend int_currents $int_current
        lappend int_vebs $int_veb
    }
    lassign [model::log_law $law_currents $law_vebs] vtl rs - law_worst
    set vti [model::local_slope $int_currents $int_vebs $iu 1.5]

    # core gain, then the state capacitance from the state at 1 uA
    bench::run core_sweep [list ".param ib_core = $ib_core"] {core_sweep.dat core.ns}
    lassign [lindex [wrdata::columns [bench::path core_sweep.dat] {0 1 2 3} 10] end] swept out rref x_core
    if {abs($swept / $iin - 1) > 1e-6} {
        error "core sweep ends at $swept A, not at $iin A"
    }
    set rl [expr {$rref / 100e-6}]
    set core_gain [expr {$out / $rl / $iin}]
    if {abs($core_gain / 2 - 1) > 0.5} {
        error "core gain $core_gain at 1 uA: the operating point is not the working one"
    }
    set seeds [list ".param ib_core = $ib_core iin = $iin"]
    lappend seeds {*}[deck::nodeset [bench::path core.ns] xcore {} "" {x v1 v2 b2 b3 out ib_core}]
    bench::run core_cap $seeds {core_v1.dat core_v2.dat}
    set c1 [model::capacitance [wrdata::columns [bench::path core_v1.dat] {0 1 2} 3]]
    set c2 [model::capacitance [wrdata::columns [bench::path core_v2.dat] {0 1 2} 3]]
    set cap [expr {($c1 + $c2) / 2}]

    # conveyor, for the servo level
    bench::run conveyor [list ".param vset = $vset ib_conv = $ib_conv vx = $x_core isrc = $iin"] \
        {conveyor.dat conveyor.ns}

    # -----------------------------------------------------------------------
    # Whole path on transistors
    # -----------------------------------------------------------------------
    set top [bench::path shelt_top.spice]
    deck::write_file $top [model::top_cell [file join $::root cells shelt.spice]]
    set stdcells [file join $::env(PDK_ROOT) $::env(PDK) libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set seeds [list ".param isrc = $iin" ".include $stdcells" \
        ".include [file join $::root benches include seq_ready.spice]" ".include $top"]
    lappend seeds {*}[deck::nodeset [bench::path bias.ns] xbias \
        {bias_en loop ib_core ib_pre ib_conv vset} xdut.]
    lappend seeds {*}[deck::nodeset [bench::path core.ns] xcore {x v1 v2 b2 b3} xdut. {out}]
    lappend seeds {*}[deck::nodeset [bench::path conveyor.ns] xconv {servo} xdut. {sense}]
    bench::run path $seeds {path_op.dat path_ac.dat path_noise.dat}
    lassign [deck::op_values [bench::path path_op.dat] 3] path_out path_sense
    set expected [expr {($iin + $path_sense / $rsrc) * $rl * $core_gain}]
    if {abs($path_out / $expected - 1) > 0.2} {
        error "whole-path output $path_out V against $expected V: the operating point is not the working one"
    }
    set path_fc [acfigures::cutoff [acfigures::read_table [bench::path path_ac.dat]]]
    lassign [model::noise_fit [wrdata::columns [bench::path path_noise.dat] {0 1} 3]] white flicker

    # -----------------------------------------------------------------------
    # Model
    # -----------------------------------------------------------------------
    # A negative departure would leave the expander's equation without a
    # single solution at high current, so the model gets zero; the fitted
    # value is printed.
    set card [bench::path model_card.spice]
    deck::write_file $card [join [list ".param vdd = $::env(SIGNOFF_VDD)" \
        [format ".model shelt_fit shelt iu=%.6e c=%.6e vti=%.6e vtl=%.6e rs=%.6e gain_err=%.6e rl=%.6e sw=%.6e kf=%.6e" \
            $iu $cap $vti $vtl [expr {max($rs, 0.0)}] [expr {$core_gain / 2 - 1}] $rl $white $flicker]] \n]
    set includes [list $card]
    bench::run model [list ".param isrc = $iin"] {model_op.dat model_ac.dat model_noise.dat}
    lassign [deck::op_values [bench::path model_op.dat] 2] model_out model_sense
    set model_gain [expr {$model_out / $rl / ($iin + $model_sense / $rsrc)}]
    set model_fc [acfigures::cutoff [acfigures::read_table [bench::path model_ac.dat]]]
    set in_rms [lindex [wrdata::columns [bench::path model_noise.dat] {1} 1] 0 0]
    set thd [model::thd_run $folder $card 100e3 10e-6 5e-6]

    set figures [dict create \
        fc_err_pct         [model::error_pct $model_fc $path_fc] \
        thd_dbc            $thd \
        fc_mhz             [expr {$model_fc / 1e6}] \
        gain_err_pct       [expr {100 * abs($model_gain / 2 - 1)}] \
        path_fc_mhz        [expr {$path_fc / 1e6}] \
        iu_ua              [expr {$iu * 1e6}] \
        c_pf               [expr {$cap * 1e12}] \
        vti_mv             [expr {$vti * 1e3}] \
        vtl_mv             [expr {$vtl * 1e3}] \
        rs_ohm             $rs \
        law_dev_mv         [expr {$law_worst * 1e3}] \
        core_gain          $core_gain \
        rl_kohm            [expr {$rl / 1e3}] \
        white_pa           [expr {sqrt($white) * 1e12}] \
        flicker_corner_khz [expr {$white > 0 ? $flicker / $white / 1e3 : 0}] \
        in_rms_na          [expr {$in_rms * 1e9}]]
    puts [join [deck::figure_lines $figures] \n]
}

if {[catch bench::main message]} {
    puts stderr "model bench: $message"
    exit 1
}
