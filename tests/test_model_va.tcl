# ---------------------------------------------------------------------------
# test_model_va.tcl  the compiled Verilog-A model against its equations
# ---------------------------------------------------------------------------
# Needs build/model/shelt.osdi (make model) and ngspice.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]
source [file join $root tests check.tcl]

proc near {value expected tolerance} {
    return [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
}

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_va_[pid]]
model::model_folder $folder [file join $root build model shelt.osdi]

# card of a model with the given parameters at 1.2 V
proc card {name parameters} {
    global folder
    set values [dict merge {iu 1.5e-6 c 9e-12 vti 0.039 vtl 0.039 rs 0 gain_err 0 rl 4.4e3 sw 1e-23 kf 0} $parameters]
    set line ".model shelt_fit shelt"
    dict for {key value} $values {
        append line " $key=$value"
    }
    set path [file join $folder $name.spice]
    deck::write_file $path ".param vdd = 1.2\n$line"
    return $path
}

# cutoff, DC gain and input noise of a card, as the model bench reads them
proc small_signal {card} {
    global folder
    deck::run [file join $model::decks model.sp] $folder [list $card] {".param isrc = 1e-6"} \
        {model_op.dat model_ac.dat model_noise.dat}
    lassign [deck::op_values [file join $folder model_op.dat] 2] out sense
    set gain [expr {$out / 4.4e3 / (1e-6 + $sense / 10e6)}]
    set fc [acfigures::cutoff [acfigures::read_table [file join $folder model_ac.dat]]]
    set noise [lindex [wrdata::columns [file join $folder model_noise.dat] {1} 1] 0 0]
    return [list $fc $gain $noise]
}

# ---------------------------------------------------------------------------
# Poles, gain and noise
# ---------------------------------------------------------------------------
# Butterworth pair: fc = sqrt(2) IU / (2 pi C VT), DC gain 2 (1 + gain_err),
# input noise sqrt(sw x 999 kHz) with white noise alone. ngspice's total
# over 20 points a decade reads a flat density 1.7 % high.
set expected_fc [expr {sqrt(2) * 1.5e-6 / (2 * acos(-1) * 9e-12 * 0.039)}]
lassign [small_signal [card plain {}]] fc gain noise
check "cutoff from IU, C and VT" [near [expr {$fc / $expected_fc}] 1 0.005]
check "DC gain 2"                [near $gain 2 0.002]
check "white input noise"        [near [expr {$noise / sqrt(1e-23 * 999e3)}] 1.017 0.005]

lassign [small_signal [card double_c {c 18e-12}]] fc
check "cutoff halves with C"     [near [expr {$fc / $expected_fc}] 0.5 0.0025]
lassign [small_signal [card double_iu {iu 3e-6}]] fc
check "cutoff doubles with IU"   [near [expr {$fc / $expected_fc}] 2 0.01]
lassign [small_signal [card law {vtl 0.030 rs 500}]] fc
check "log law leaves cutoff"    [near [expr {$fc / $expected_fc}] 1 0.005]
lassign [small_signal [card gain {gain_err 0.05}]] - gain
check "gain error"               [near $gain 2.1 0.002]
lassign [small_signal [card minus {gain_err -0.05}]] - gain
check "negative gain error"      [near $gain 1.9 0.002]
lassign [small_signal [card flicker {sw 1e-23 kf 1e-19}]] - - noise
check "flicker raises noise"     [near [expr {$noise / sqrt(1e-23 * 999e3 + 1e-19 * log(1000))}] 1.017 0.01]

# ---------------------------------------------------------------------------
# Distortion
# ---------------------------------------------------------------------------
# matched slopes and no departure make the filter linear; either one alone
# gives harmonics
set linear [model::thd_run $folder [card plain {}] 100e3 10e-6 5e-6]
set slopes [model::thd_run $folder [card slopes {vtl 0.0325}] 100e3 10e-6 5e-6]
set departure [model::thd_run $folder [card departure {rs 450}] 100e3 10e-6 5e-6]
check "linear filter"            [expr {$linear < -90}]
set cwd [pwd]
cd [file dirname $folder]
set relative [model::thd_run [file tail $folder] [card plain {}] 100e3 10e-6 5e-6]
cd $cwd
check "folder named relatively"  [near $relative $linear 1e-6]
check "slope mismatch distorts"  [expr {$slopes > $linear + 15}]
check "departure distorts"       [expr {$departure > $linear + 15}]

# ---------------------------------------------------------------------------
# Power-down
# ---------------------------------------------------------------------------
set deck [file join $folder pd.sp]
deck::write_file $deck [join [list "* power-down of the model" ".include [card plain {}]" \
    "Vdd vdd 0 1.2" "Vpd pd 0 0" "Vclk clk 0 0" "Isrc sense 0 10u" \
    "NDUT vdd 0 sense out pd clk ready shelt_fit" \
    ".control" "set wr_singlescale" "op" "wrdata pd_on.dat v(out) v(ready)" \
    "alter Vpd dc = 1.2" "op" "wrdata pd_off.dat v(out) v(ready)" ".endc" ".end"] \n]
set cwd [pwd]
cd $folder
set failed [catch {exec ngspice -b $deck >& [file join $folder pd.log]}]
cd $cwd
check "power-down run"           [expr {!$failed}]
if {!$failed} {
    lassign [deck::op_values [file join $folder pd_on.dat] 2] out_on ready_on
    lassign [deck::op_values [file join $folder pd_off.dat] 2] out_off ready_off
    check "output on"            [near $out_on [expr {2 * (10e-6 + 0) * 4.4e3}] 1e-3]
    check "READY high"           [near $ready_on 1.2 1e-3]
    check "output off"           [expr {abs($out_off) < 1e-6}]
    check "READY low"            [expr {abs($ready_off) < 1e-3}]
}

# ---------------------------------------------------------------------------
# Distortion record
# ---------------------------------------------------------------------------
source [file join $root scripts model_thd.tcl]
set thd::frequencies {100e3 300e3}
set thd::depths {50}
lassign [thd::sweep [card plain {}] [file join $folder sweep]] lines failed
check "record header"            [string match "depth_pct*100k*300k" [lindex $lines 1]]
check "record row"               [regexp {^50\s+-\d+\.\d\s+-\d+\.\d$} [lindex $lines 2]]
check "record has no failure"    [expr {$failed == 0 && [llength $lines] == 3}]
set garbled [file join $folder garbled.spice]
deck::write_file $garbled ".param vdd = 1.2\n.model shelt_fit shelt iu="
lassign [thd::sweep $garbled [file join $folder sweep]] lines failed
check "failed points recorded"   [expr {$failed == 2 && [string match "50*failed*failed" [lindex $lines 2]]}]
check "failures listed"          [string match "failed: 50 % at 100000 Hz: *" [lindex $lines 3]]
fails "record, missing card"     {thd::sweep [file join $folder no_such.spice] [file join $folder sweep]} "cannot read*"

# ---------------------------------------------------------------------------
# Bad inputs
# ---------------------------------------------------------------------------
fails "missing model"            {model::model_folder $folder [file join $root build no_such.osdi]} "*is missing, run make model"
fails "missing card"             {model::thd_run $folder [file join $folder no_such.spice] 100e3 10e-6 5e-6} "thd: *"

file delete -force $folder
finish
