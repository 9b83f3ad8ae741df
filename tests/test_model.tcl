# ---------------------------------------------------------------------------
# test_model.tcl  known answers and bad inputs of the model fits
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]
source [file join $root tests check.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    return [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
}

# ---------------------------------------------------------------------------
# Log law
# ---------------------------------------------------------------------------
# VEB = 0.5 + vt ln(I) + rs I at 25 currents from 0.5 to 32 uA
proc law {vt rs {bumps {}}} {
    set currents {}
    set vebs {}
    for {set k 0} {$k < 25} {incr k} {
        set current [expr {0.5e-6 * pow(64.0, $k / 24.0)}]
        lappend currents $current
        lappend vebs [expr {0.5 + $vt * log($current) + $rs * $current}]
    }
    foreach {index bump} $bumps {
        lset vebs $index [expr {[lindex $vebs $index] + $bump}]
    }
    return [list $currents $vebs]
}

lassign [model::log_law {*}[law 0.031 450]] vt rs offset worst
check "law slope"             [near $vt 0.031 1e-9]
check "law departure"         [near $rs 450 1e-3]
check "law offset"            [near $offset 0.5 1e-9]
check "exact law, no residual" [expr {$worst < 1e-9}]
lassign [model::log_law {*}[law 0.062 450]] vt
check "double slope"          [near $vt 0.062 1e-9]
lassign [model::log_law {*}[law 0.031 -300]] vt rs
check "negative departure"    [near $rs -300 1e-3]

# the worst residual is the larger bump's, first or last
lassign [model::log_law {*}[law 0.031 450 {0 0.002 24 0.0005}]] - - - worst
check "larger bump first"     [expr {$worst > 0.001 && $worst < 0.002}]
lassign [model::log_law {*}[law 0.031 450 {0 0.0005 24 0.002}]] - - - worst
check "larger bump last"      [expr {$worst > 0.001 && $worst < 0.002}]

fails "four points"           {model::log_law {1e-6 2e-6 3e-6 4e-6} {0.3 0.32 0.33 0.34}} "log law needs five*"
fails "unequal lists"         {model::log_law {1e-6 2e-6 3e-6 4e-6 5e-6} {0.3 0.32 0.33 0.34}} "log law needs five*"
fails "zero current"          {model::log_law {0 2e-6 3e-6 4e-6 5e-6} {0.3 0.32 0.33 0.34 0.35}} "*not positive"
fails "garbled VEB"           {model::log_law {1e-6 2e-6 3e-6 4e-6 5e-6} {0.3 0.32 x 0.34 0.35}} "*not a number"
fails "falling law"           {model::log_law {*}[law -0.031 0]} "log law slope*"

# ---------------------------------------------------------------------------
# Local slope
# ---------------------------------------------------------------------------
# VEB = vt ln(I / IU) + curvature ln(I / IU)^2 at 25 currents, 0.47 to 2.1 IU
proc int_law {vt curvature iu} {
    set currents {}
    set vebs {}
    for {set k 0} {$k <= 24} {incr k} {
        set x [expr {($k - 12) * 0.0625}]
        lappend currents [expr {$iu * exp($x)}]
        lappend vebs [expr {-0.1 + $vt * $x + $curvature * $x * $x}]
    }
    return [list $currents $vebs]
}

check "slope at IU"           [near [model::local_slope {*}[int_law 0.039 0 1.5e-6] 1.5e-6 1.5] 0.039 1e-9]
check "slope, double"         [near [model::local_slope {*}[int_law 0.078 0 1.5e-6] 1.5e-6 1.5] 0.078 1e-9]
check "curvature cancels"     [near [model::local_slope {*}[int_law 0.039 0.01 1.5e-6] 1.5e-6 1.5] 0.039 1e-9]
lassign [int_law 0.039 0 1.5e-6] currents vebs
lappend currents 1e-3
lappend vebs 5.0
check "far point ignored"     [near [model::local_slope $currents $vebs 1.5e-6 1.5] 0.039 1e-9]
fails "too narrow"            {model::local_slope {*}[int_law 0.039 0 1.5e-6] 1.5e-6 1.05} "only 1 points*"
fails "bad span"              {model::local_slope {*}[int_law 0.039 0 1.5e-6] 1.5e-6 1.0} "bad centre*"
fails "garbled slope input"   {model::local_slope {1e-6 2e-6 3e-6} {0.1 nan 0.3} 2e-6 3} "*not a number"

# ---------------------------------------------------------------------------
# Capacitance
# ---------------------------------------------------------------------------
# voltage of a unit current into G parallel to C
proc node {g c} {
    set rows {}
    foreach freq {3e7 5e7 1e8} {
        set b [expr {2 * acos(-1) * $freq * $c}]
        set norm [expr {$g * $g + $b * $b}]
        lappend rows [list $freq [expr {$g / $norm}] [expr {-$b / $norm}]]
    }
    return $rows
}
check "capacitance"           [near [model::capacitance [node 50e-6 9.1e-12]] 9.1e-12 1e-18]
check "capacitance, double"   [near [model::capacitance [node 50e-6 18.2e-12]] 18.2e-12 1e-18]
fails "inductive node"        {model::capacitance [node 50e-6 -9.1e-12]} "node is not capacitive*"
fails "no rows"               {model::capacitance {}} "no rows*"
fails "short row"             {model::capacitance {{3e7 1e-3}}} "*is not freq re im"
fails "garbled row"           {model::capacitance {{3e7 1e-3 abc}}} "*not a number"

# ---------------------------------------------------------------------------
# Noise fit
# ---------------------------------------------------------------------------
proc spectrum {white flicker} {
    set rows {}
    foreach freq {1e3 3.16e3 1e4 3.16e4 1e5} {
        lappend rows [list $freq [expr {sqrt($white + $flicker / $freq)}]]
    }
    return $rows
}
lassign [model::noise_fit [spectrum 1e-23 1e-19]] white flicker
check "white term"            [near $white 1e-23 1e-29]
check "flicker term"          [near $flicker 1e-19 1e-25]
lassign [model::noise_fit [spectrum 4e-23 1e-20]] white flicker
check "white term, other"     [near $white 4e-23 1e-29]
check "flicker term, other"   [near $flicker 1e-20 1e-26]
lassign [model::noise_fit [spectrum 1e-23 0]] white flicker
check "white alone"           [expr {[near $white 1e-23 1e-29] && $flicker == 0}]
lassign [model::noise_fit {{1e3 1e-11} {1e4 1e-12} {1e5 1e-13}}] white flicker
check "steep fall, no white"  [expr {$white == 0 && $flicker > 0}]
lassign [model::noise_fit {{1e3 1e-12} {1e4 1.4e-12} {1e5 2e-12}}] white flicker
check "rise, no flicker"      [expr {$flicker == 0 && $white > 0}]
fails "one frequency"         {model::noise_fit {{1e3 1e-12}}} "noise fit needs two*"
fails "same frequency"        {model::noise_fit {{1e3 1e-12} {1e3 2e-12}}} "*two distinct frequencies"
fails "zero density"          {model::noise_fit {{1e3 0} {1e4 1e-12}}} "*not positive"
fails "garbled density"       {model::noise_fit {{1e3 1e-12} {1e4 inf}}} "*not a number"

# ---------------------------------------------------------------------------
# Cutoff error
# ---------------------------------------------------------------------------
check "error high"            [near [model::error_pct 1.1e6 1.0e6] 10 1e-9]
check "error low"             [near [model::error_pct 0.9e6 1.0e6] 10 1e-9]
check "error against model"   [near [model::error_pct 1.0e6 0.8e6] 25 1e-9]
fails "zero reference"        {model::error_pct 1e6 0} "*must be positive"
fails "garbled cutoff"        {model::error_pct abc 1e6} "*not a number"

# ---------------------------------------------------------------------------
# Distortion
# ---------------------------------------------------------------------------
proc tone {a1 a2 a3} {
    set samples {}
    set omega [expr {2 * acos(-1) * 1e5}]
    for {set k 0} {$k <= 6000} {incr k} {
        set time [expr {$k * 10e-9}]
        lappend samples [list $time [expr {0.02 + $a1 * sin($omega * $time) \
            + $a2 * sin(2 * $omega * $time + 0.3) + $a3 * cos(3 * $omega * $time)}]]
    }
    return $samples
}
set expected [expr {10 * log10((1e-4 * 1e-4 + 3e-5 * 3e-5) / (0.04 * 0.04))}]
check "THD known"             [near [model::thd_dbc [tone 0.04 1e-4 3e-5] 1e5 10e-6 50e-6] $expected 0.01]
check "THD, harmonics swapped" [near [model::thd_dbc [tone 0.04 3e-5 1e-4] 1e5 10e-6 50e-6] $expected 0.01]
check "THD, double harmonics" [near [model::thd_dbc [tone 0.04 2e-4 6e-5] 1e5 10e-6 50e-6] [expr {$expected + 6.0206}] 0.01]
fails "THD, short window"     {model::thd_dbc [tone 0.04 1e-4 3e-5] 1e5 10e-6 12e-6} "window covers less*"
fails "THD, one harmonic"     {model::thd_dbc [tone 0.04 1e-4 3e-5] 1e5 10e-6 50e-6 1} "THD needs*"

lassign [model::thd_window 1e5 10e-6 4] tstart tstop
check "window aligned"        [expr {[near $tstart 10e-6 1e-15] && [near $tstop 50e-6 1e-15]}]
check "window rounds up"      [near [lindex [model::thd_window 1e5 12e-6 4] 0] 20e-6 1e-15]
check "window step"           [near [lindex [model::thd_window 1e4 10e-6 4] 2] 2.5e-8 1e-18]
fails "window, no frequency"  {model::thd_window 0 10e-6 4} "bad THD window*"

# ---------------------------------------------------------------------------
# Operating-point seeds
# ---------------------------------------------------------------------------
set seeds [deck::nodeset [file join $cases model_nodes.ns] xcore {x v1} xdut. {out}]
check "inner node prefixed"   [expr {".nodeset v(xdut.xcore.nb) = 0.397108" in $seeds}]
check "listed net prefixed"   [expr {".nodeset v(xdut.x) = 0.753189" in $seeds && ".nodeset v(xdut.v1) = 0.751416" in $seeds}]
check "kept net unchanged"    [expr {".nodeset v(out) = 0.00960266" in $seeds}]
check "other nodes dropped"   [expr {[llength $seeds] == 5}]
set every [deck::nodeset [file join $cases model_nodes.ns] * {} ""]
check "every node kept"       [expr {[llength $every] == 8 && ".nodeset v(vdd) = 1.08" in $every && ".nodeset v(xref.r) = 0.00410001" in $every}]
fails "garbled seeds"         {deck::nodeset [file join $cases model_nodes_garbled.ns] xcore {} ""} "*unreadable line*"
fails "missing seeds"         {deck::nodeset [file join $cases no_such.ns] xcore {} ""} "cannot read*"
fails "no node of instance"   {deck::nodeset [file join $cases model_nodes.ns] xbias {} ""} "*holds no node of xbias"

# ---------------------------------------------------------------------------
# Tables and figures
# ---------------------------------------------------------------------------
set op [scratch op.dat " 1.2000000000e+00  3.0017e-06  1.5012e-06  4.0161e-01 \n"]
check "op values"             [expr {[deck::op_values $op 3] eq {3.0017e-06 1.5012e-06 4.0161e-01}}]
fails "op, wrong count"       {deck::op_values $op 4} "*holds 3 values, expected 4"
set two [scratch two.dat " 1.2 1.0 2.0\n 1.2 1.1 2.1\n"]
fails "op, two rows"          {deck::op_values $two 2} "*holds 2 rows, expected one"
fails "op, missing"           {deck::op_values [file join $cases no_such.dat] 2} "cannot read*"

set lines [deck::figure_lines [dict create fc_mhz 0.95 thd_dbc -70.5]]
check "figure lines in order" [expr {$lines eq {{fc_mhz = 0.95} {thd_dbc = -70.5}}}]
fails "figure not a number"   {deck::figure_lines [dict create fc_mhz nan]} "fc_mhz holds 'nan'*"

# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------
set cell [model::top_cell [file join $root cells shelt.spice]]
check "top cell starts"       [string match -nocase ".subckt shelt *" [lindex [split $cell \n] 0]]
check "top cell ends"         [string match -nocase ".ends*" [lindex [split $cell \n] end]]
check "top cell drops includes" [expr {[string first ".include" $cell] < 0}]
fails "unended top cell"      {model::top_cell [file join $cases model_top_unended.spice]} "*no complete subcircuit shelt"
fails "missing top cell"      {model::top_cell [file join $cases no_such.spice]} "cannot read*"

# ---------------------------------------------------------------------------
# Bench outside signoff
# ---------------------------------------------------------------------------
unset -nocomplain env(SIGNOFF_DIR)
set status [catch {exec tclsh [file join $root scripts model_bench.tcl] 2>@1} message]
check "bench without its folder fails" [expr {$status && [string match "*SIGNOFF_DIR is not set*" $message]}]

finish
