#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# test_blif_to_spice.tcl  tests of the BLIF to SPICE converter
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
set converter [file join $root scripts blif_to_spice.tcl]
source $converter

set scratch [file join $root build seq converter_test]
file delete -force $scratch
file mkdir $scratch

set passed 0
set failed 0

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc report {name ok detail} {
    if {$ok} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL $name: $detail"
    }
}

# Runs the conversion and compares its text with the expected one
proc known_answer {name options expected} {
    if {[catch {blif_to_spice::convert $options} text]} {
        report $name 0 "error: $text"
    } else {
        report $name [expr {$text eq $expected}] "got\n$text\nexpected\n$expected"
    }
}

# Runs the conversion on a bad input, which must stop with a matching message
proc must_fail {name options pattern} {
    if {[catch {blif_to_spice::convert $options} message]} {
        report $name [string match -nocase $pattern $message] "wrong message: $message"
    } else {
        report $name 0 "converted without an error"
    }
}

# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------
# The flip-flop's pins are listed in another order than in the cells file, so
# a converter that keeps the BLIF order fails the known answer.
set cells [write_file cells.spice {* three cells
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.SUBCKT sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ENDS
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
}]

set good {# mapped netlist
.model top
.inputs CLK PD
.outputs Q
.subckt sg13g2_inv_1 A=PD Y=reset_n
.subckt sg13g2_dfrbpq_1 CLK=CLK D=$auto$one Q=Q \
    RESET_B=reset_n
.subckt sg13g2_tiehi L_HI=$auto$one
.end
}

proc options {blif args} {
    return [dict merge [dict create -blif $blif -cells $::cells -name seq \
                            -ports {VDD VSS CLK PD Q} -supplies {VDD VSS} -wire_ff 0 -out unused] $args]
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
set blif [write_file good.blif $good]

known_answer pin_order [options $blif] {* seq: gates from good.blif, written by blif_to_spice.tcl
.subckt seq VDD VSS CLK PD Q
X1 n_reset_n PD VDD VSS sg13g2_inv_1
X2 Q CLK n_auto_one n_reset_n VDD VSS sg13g2_dfrbpq_1
X3 n_auto_one VDD VSS sg13g2_tiehi
.ends seq
}

# Each net gets 1.5 fF for each cell pin on it: 3 fF on the nets with two.
known_answer wire_loads [options $blif -wire_ff 1.5] {* seq: gates from good.blif, written by blif_to_spice.tcl
.subckt seq VDD VSS CLK PD Q
X1 n_reset_n PD VDD VSS sg13g2_inv_1
X2 Q CLK n_auto_one n_reset_n VDD VSS sg13g2_dfrbpq_1
X3 n_auto_one VDD VSS sg13g2_tiehi
XCP1 CLK VSS cparasitic c=1.5f
XCP2 PD VSS cparasitic c=1.5f
XCP3 Q VSS cparasitic c=1.5f
XCP4 n_auto_one VSS cparasitic c=3f
XCP5 n_reset_n VSS cparasitic c=3f
.ends seq
}

# Node names ignore case in ngspice: q must not merge with the port Q, nor
# x.y with x_y or X_Y.
set blif [write_file names.blif {.model top
.inputs CLK PD
.outputs Q
.subckt sg13g2_inv_1 A=PD Y=q
.subckt sg13g2_inv_1 A=q Y=x.y
.subckt sg13g2_inv_1 A=x.y Y=x_y
.subckt sg13g2_inv_1 A=x_y Y=X_Y
.subckt sg13g2_dfrbpq_1 CLK=CLK D=X_Y Q=Q RESET_B=q
.end
}]
known_answer net_names [options $blif] {* seq: gates from names.blif, written by blif_to_spice.tcl
.subckt seq VDD VSS CLK PD Q
X1 n_q PD VDD VSS sg13g2_inv_1
X2 n_x_y n_q VDD VSS sg13g2_inv_1
X3 n_x_y_1 n_x_y VDD VSS sg13g2_inv_1
X4 n_X_Y_2 n_x_y_1 VDD VSS sg13g2_inv_1
X5 Q CLK n_X_Y_2 n_q VDD VSS sg13g2_dfrbpq_1
.ends seq
}

# The kit's own pin order of the flip-flop
if {![info exists ::env(PDK_ROOT)]} {
    report kit_pin_order 0 "PDK_ROOT is not set"
} else {
    set kit_cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set blif [write_file good.blif $good]
    if {[catch {blif_to_spice::convert [options $blif -cells $kit_cells]} text]} {
        report kit_pin_order 0 "error: $text"
    } else {
        report kit_pin_order \
            [expr {[string first "X2 Q CLK n_auto_one n_reset_n VDD VSS sg13g2_dfrbpq_1" $text] >= 0}] \
            "flip-flop line not found in\n$text"
    }
}

# ---------------------------------------------------------------------------
# Bad inputs
# ---------------------------------------------------------------------------
proc garbled {name from to pattern} {
    set text [string map [list $from $to] $::good]
    if {$text eq $::good} {
        report $name 0 "the fixture was not changed"
        return
    }
    must_fail $name [options [write_file $name.blif $text]] $pattern
}

garbled no_end          ".end\n"                              ""                                  "*no .end*"
garbled logic_left      ".end\n"                              ".names a b\n1 1\n.end\n"           "*unsupported line*"
garbled unknown_cell    "sg13g2_tiehi L_HI"                   "sg13g2_tiehi_9 L_HI"               "*not in*"
garbled open_pin        "A=PD Y=reset_n"                      "Y=reset_n"                         "*pin A of sg13g2_inv_1*not connected*"
garbled foreign_pin     "A=PD Y=reset_n"                      "A=PD B=PD Y=reset_n"               "*no signal pin B*"
garbled supply_pin      "L_HI=\$auto\$one"                    "L_HI=\$auto\$one VDD=PD"           "*no signal pin VDD*"
garbled bad_pair        "A=PD"                                "A-PD"                              "*bad connection*"
garbled pin_twice       "A=PD Y=reset_n"                      "A=PD A=CLK Y=reset_n"              "*connected twice*"
garbled constant        "D=\$auto\$one"                       "D=\$true"                          "*constant*"
garbled two_models      ".inputs CLK PD"                      ".model other\n.inputs CLK PD"      "*exactly one .model*"
garbled after_end       ".end\n"                              ".end\n.end\n"                      "*after .end*"
garbled open_line       ".end\n"                              ".end \\"                           "*continued line*"
garbled missing_port    ".outputs Q"                          ".outputs"                          "*ports differ*"

must_fail port_list [options [write_file good.blif $good] -ports {VDD VSS CLK Q}] "*ports differ*"
must_fail no_cells  [options [write_file good.blif $good] -cells [write_file empty.spice "* nothing\n"]] "*no subcircuit*"
must_fail no_blif   [options [file join $scratch missing.blif]] "*couldn't open*"

foreach {name arguments pattern} {
    unknown_option {-blif a.blif -colour red}         "*unknown option*"
    odd_options    {-blif}                            "*pairs*"
    missing_option {-blif a.blif}                     "*missing option*"
    negative_load  {-blif a -cells b -name c -ports d -out e -wire_ff -1} "*-wire_ff*"
} {
    if {[catch {blif_to_spice::parse_options $arguments} message]} {
        report $name [string match $pattern $message] "wrong message: $message"
    } else {
        report $name 0 "accepted"
    }
}

# The command itself must exit non-zero and leave no output on a bad input.
set out [file join $scratch bad.spice]
set bad [write_file bad.blif [string map {".end\n" ""} $good]]
set status [catch {exec tclsh $converter -blif $bad -cells $cells -name seq \
                       -ports {VDD VSS CLK PD Q} -out $out 2>@1} message]
report command_exit [expr {$status == 1 && ![file exists $out]}] "status $status, output [file exists $out]: $message"

# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------
puts "$passed checks passed, $failed failed"
exit [expr {$failed > 0}]
