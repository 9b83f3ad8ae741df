# ---------------------------------------------------------------------------
# test_routed_netlist.tcl  routed sequencer as the project's subcircuit
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow routed_netlist.tcl]
source [file join $root tests check.tcl]
set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

proc tail_lines {text count} {
    return [lrange [split [string trimright $text] "\n"] end-[expr {$count - 1}] end]
}

# Known answer
# The wrapper passes the project's ports to the block in the order of the
# block's own header, which the two cases give differently. The SPEF gives
# picofarads, and names one net with SPEF's escapes and one without the name
# map.
set text [routed_netlist::convert [case routed_known.cdl] [case routed_known.spef]]
check "wrapper header" [expr {[lindex [tail_lines $text 3] 0] eq ".subckt shelt_sequencer VDD VSS CLK PD BIAS_EN PRE PRE_N READY PARK_N"}]
check "block instance" [expr {[lindex [tail_lines $text 3] 1] eq "Xblock BIAS_EN CLK PARK_N PD PRE PRE_N READY VDD VSS shelt_sequencer_cells"}]
check "wrapper end"    [expr {[lindex [tail_lines $text 3] 2] eq ".ends shelt_sequencer"}]
set wires "+ seq_bias_en PD VDD VSS sg13g2_dfrbpq_1
* Wiring capacitance from routed_known.spef
XCW1 BIAS_EN VSS cparasitic c=2.609f
XCW2 sequencer.state\\\[0\\\] VSS cparasitic c=1.5f
XCW3 sync_clk VSS cparasitic c=4f
.ENDS shelt_sequencer_cells"
check "wiring inside the block" [expr {[string first $wires $text] > 0}]

set femto [scratch femto.spef [string map {"*C_UNIT 1 PF" "*C_UNIT 1 FF"} [routed_netlist::read_text [case routed_known.spef]]]]
set text [routed_netlist::convert [case routed_known.cdl] $femto]
check "femtofarad unit" [expr {[string first "XCW1 BIAS_EN VSS cparasitic c=0.002609f" $text] > 0}]

set reordered [scratch reordered.cdl [string map {"BIAS_EN CLK PARK_N PD PRE PRE_N\n+ READY VDD VSS" "VSS VDD READY PRE_N PRE PD PARK_N CLK\n+ BIAS_EN"} \
    [routed_netlist::read_text [case routed_known.cdl]]]]
set text [routed_netlist::convert $reordered [case routed_known.spef]]
check "reordered instance" [expr {[lindex [tail_lines $text 3] 1] eq "Xblock VSS VDD READY PRE_N PRE PD PARK_N CLK BIAS_EN shelt_sequencer_cells"}]

# Faulty inputs
set spef [case routed_known.spef]
fails "missing port"     {routed_netlist::convert [case routed_no_vss.cdl] $spef} "port VSS is missing from shelt_sequencer_cells"
fails "case clash"       {routed_netlist::convert [case routed_case_clash.cdl] $spef} "net pre differs from a port only in case"
fails "missing netlist"  {routed_netlist::convert [case no_such_netlist.cdl] $spef} "cannot read *no_such_netlist.cdl"
set headless [scratch headless.cdl "Xa A B VDD VSS sg13g2_inv_1\n.ENDS shelt_sequencer_cells\n"]
fails "no header"        {routed_netlist::convert $headless $spef} "0 .SUBCKT lines of shelt_sequencer_cells instead of 1"
set open_block [scratch open.cdl "+ A B\n"]
fails "stray continuation" {routed_netlist::convert $open_block $spef} "continuation line before any statement"
set extra [scratch extra.cdl [string map {"+ READY VDD VSS" "+ READY VDD VSS TEST"} [routed_netlist::read_text [case routed_known.cdl]]]]
fails "unknown port"     {routed_netlist::convert $extra $spef} "shelt_sequencer_cells has port TEST, which the project does not know"
fails "garbled SPEF"     {routed_netlist::convert [case routed_known.cdl] [case routed_garbled.spef]} "*line 30: cannot read '*D_NET *3 0.0O15'"
fails "SPEF net unknown" {routed_netlist::convert [case routed_known.cdl] [case routed_unknown_net.spef]} "*net seq_pre_n is not in the netlist"
fails "missing SPEF"     {routed_netlist::convert [case routed_known.cdl] [case no_such.spef]} "cannot read *no_such.spef"
set unitless [scratch unitless.spef [string map {"*C_UNIT 1 PF\n" ""} [routed_netlist::read_text [case routed_known.spef]]]]
fails "no unit"          {routed_netlist::convert [case routed_known.cdl] $unitless} "*gives no *C_UNIT before its nets"

# The script as make runs it
set out [file join [file dirname $headless] routed.spice]
set status [catch {exec tclsh [file join $root flow routed_netlist.tcl] [case routed_known.cdl] $spef $out 2>@1} output]
check "script writes the netlist" [expr {$status == 0 && [file exists $out]}]
set status [catch {exec tclsh [file join $root flow routed_netlist.tcl] [case routed_no_vss.cdl] $spef $out.bad 2>@1} output]
check "script exits 1 on a bad netlist" [expr {$status == 1 && ![file exists $out.bad] && [string match "routed_netlist: port VSS*" $output]}]

finish
