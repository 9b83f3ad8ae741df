# ---------------------------------------------------------------------------
# test_bias_dc_post.tcl  DC figures of the bias block
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bias_dc_post.tcl]
source [file join $root tests check.tcl]
source [file join $root tests tables.tcl]

check "span in percent"      [expr {[format %.3f [bias_dc_post::span_percent {1.49 1.50 1.52} 1.5]] == 2.0}]
check "span, reference negative" [expr {[format %.3f [bias_dc_post::span_percent {1.52 1.49} -1.5]] == 2.0}]
fails "zero reference"       {bias_dc_post::span_percent {1.0 2.0} 0.0} "span needs*"

check "worst ratio first"    [expr {[format %.3f [bias_dc_post::worst_ratio_error {1.03 0.99 1.0} {1.0 1.0 1.0}]] == 3.0}]
check "worst ratio last"     [expr {[format %.3f [bias_dc_post::worst_ratio_error {1.0 1.01 0.96} {1.0 1.0 1.0}]] == 4.0}]
check "ratio against b"      [expr {[format %.3f [bias_dc_post::worst_ratio_error {1.0} {0.8}]] == 25.0}]
fails "ratio lengths differ" {bias_dc_post::worst_ratio_error {1.0 1.0} {1.0}} "ratio needs two lists of the same length"
fails "ratio to zero"        {bias_dc_post::worst_ratio_error {1.0} {0.0}} "ratio to a zero value"

set scale {0 10 20 30 40 50 60}
set rising {}
set falling {}
foreach x $scale {
    lappend rising [expr {0.4 + 0.5e-3 * $x}]
    lappend falling [expr {0.4 - 2e-3 * $x}]
}
check "rising slope"         [expr {[format %.6f [bias_dc_post::slope_at $scale $rising 40.0]] == 0.0005}]
check "falling slope"        [expr {[format %.6f [bias_dc_post::slope_at $scale $falling 45.0]] == -0.002}]
fails "point outside"        {bias_dc_post::slope_at {0 10 20} {1 2 3} 40.0} "40.0 lies outside the sweep"

# the four tables of the bench
proc dc_case {name pin temperatures} {
    scratch $name/dc_op.txt [table_text {vdd i(vcore) v(vset)} {{1.2 1.5e-6 0.4}}]
    scratch $name/dc_pin.txt [table_text {v-sweep i(vpre) i(vcore)} $pin]
    scratch $name/dc_supply.txt [table_text {v-sweep i(vcore)} {{1.08 1.494e-6} {1.32 1.503e-6}}]
    set rows {}
    foreach t $temperatures {
        lappend rows [list $t [expr {0.38 + 0.5e-3 * $t}]]
    }
    set path [scratch $name/dc_temperature.txt [table_text {temp-sweep v(vset)} $rows]]
    set folder [file dirname $path]
    return [list [file join $folder dc_op.txt] [file join $folder dc_pin.txt] \
                 [file join $folder dc_supply.txt] [file join $folder dc_temperature.txt]]
}

array set figure [bias_dc_post::figures {*}[dc_case known {{0.3 1.503e-6 1.5e-6} {0.6 1.497e-6 1.5e-6}} {0 20 40 60 80 85}]]
check "output error"         [expr {[format %.3f $figure(out_err_pct)] == 0.2}]
check "supply span"          [expr {[format %.3f $figure(iu_supply_pct)] == 0.6}]
check "slope at 40 C"        [expr {[format %.3f $figure(vset_slope_40c_mv_k)] == 0.5}]
check "set voltage at 0 C"   [expr {[format %.4f $figure(vset_0c_v)] == 0.38}]
check "set voltage at 85 C"  [expr {[format %.4f $figure(vset_85c_v)] == 0.4225}]
check "operating current"    [expr {[format %.4f $figure(iu_ua)] == 1.5}]

# five units of IU on IB_CORE: the per-unit figures must match the unit case
array set five [bias_dc_post::figures {*}[dc_case five {{0.3 1.503e-6 7.5e-6} {0.6 1.497e-6 7.5e-6}} {0 20 40 60 80 85}] 5]
check "five units, output error" [expr {[format %.3f $five(out_err_pct)] == 0.2}]
check "five units, unit current" [expr {[format %.4f $five(iu_ua)] == 0.3}]
fails "zero units"           {bias_dc_post::figures {*}[dc_case zerounits {{0.3 1.5e-6 1.5e-6}} {0 40 85}] 0} "bad unit count 0"
fails "garbled units"        {bias_dc_post::figures {*}[dc_case badunits {{0.3 1.5e-6 1.5e-6}} {0 40 85}] five} "bad unit count five"

fails "short temperature sweep" {bias_dc_post::figures {*}[dc_case short {{0.3 1.5e-6 1.5e-6} {0.6 1.5e-6 1.5e-6}} {0 20 40 60}]} \
    "temperature sweep must run from 0 to 85 C"
set paths [dc_case nopre {{0.3 1.5e-6 1.5e-6} {0.6 1.5e-6 1.5e-6}} {0 40 85}]
scratch nopre/dc_pin.txt [table_text {v-sweep i(vcore)} {{0.3 1.5e-6} {0.6 1.5e-6}}]
fails "missing column"       {bias_dc_post::figures {*}$paths} "column i(vpre) is missing"
scratch zero/dc_op.txt [table_text {vdd i(vcore) v(vset)} {{1.2 2e-12 0.0}}]
fails "zero-current state"   {bias_dc_post::figures [file join [file dirname [lindex $paths 0]] .. zero dc_op.txt] {*}[lrange $paths 1 end]} "*the zero-current state"

# the post as sign-off runs it
set folder [file dirname [lindex [dc_case post {{0.3 1.503e-6 1.5e-6} {0.6 1.497e-6 1.5e-6}} {0 40 85}] 0]]
set status [catch {exec tclsh [file join $root scripts bias_dc_post.tcl] $folder 2>@1} output]
check "post prints seven figures" [expr {$status == 0 && [regexp -all -line {^[a-z0-9_]+ = \S+$} $output] == 7
                                       && [string match "*out_err_pct = 0.2\n*" $output]}]
file delete [file join $folder dc_supply.txt]
set status [catch {exec tclsh [file join $root scripts bias_dc_post.tcl] $folder 2>@1} output]
check "post without a table exits 1" [expr {$status == 1 && [string match "bias_dc: cannot read*dc_supply.txt*" $output]}]

finish
