# ---------------------------------------------------------------------------
# routed_netlist.tcl  routed sequencer as the project's subcircuit
# ---------------------------------------------------------------------------
namespace eval routed_netlist {
    variable block shelt_sequencer_cells
    variable name  shelt_sequencer
    variable ports {VDD VSS CLK PD BIAS_EN PRE PRE_N READY PARK_N}
}

# Lines of a netlist with the continuation lines joined
proc routed_netlist::logical_lines {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match "+*" $line]} {
            if {[llength $lines] == 0} {
                error "continuation line before any statement"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Ports of the block, in the order of its .SUBCKT line
proc routed_netlist::block_ports {text} {
    variable block
    set headers {}
    set ends 0
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string toupper [lindex $words 0]]
        if {$keyword eq ".SUBCKT" && [lindex $words 1] eq $block} {
            lappend headers [lrange $words 2 end]
        } elseif {$keyword eq ".ENDS"} {
            incr ends
        }
    }
    if {[llength $headers] != 1} {
        error "[llength $headers] .SUBCKT lines of $block instead of 1"
    }
    if {$ends != 1} {
        error "$ends .ENDS lines instead of 1"
    }
    return [lindex $headers 0]
}

proc routed_netlist::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Nets of the block's instances
proc routed_netlist::instance_nets {text} {
    set nets {}
    foreach line [logical_lines $text] {
        if {![string match -nocase "X*" $line]} continue
        foreach net [lrange [regexp -all -inline {\S+} $line] 1 end-1] {
            dict set nets $net 1
        }
    }
    return [dict keys $nets]
}

# Total capacitance of each net in fF, from the flow's SPEF. SPEF and CDL
# escape different characters, so names are matched without backslashes.
proc routed_netlist::net_caps {spef_path nets} {
    set text [read_text $spef_path]
    set spelling [dict create]
    foreach net $nets {
        dict set spelling [string map {\\ ""} $net] $net
    }
    set scale  ""
    set names  [dict create]
    set caps   {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[regexp {^\*C_UNIT\s+(\S+)\s+(\S+)$} $line -> size unit]} {
            set factors {FF 1.0 PF 1e3}
            if {![dict exists $factors [string toupper $unit]] || ![string is double -strict $size]} {
                error "$spef_path line $number: cannot read '$line'"
            }
            set scale [expr {$size * [dict get $factors [string toupper $unit]]}]
        } elseif {[regexp {^\*(\d+)\s+(\S+)$} $line -> index net]} {
            dict set names $index $net
        } elseif {[string match "\*D_NET*" $line]} {
            if {![regexp {^\*D_NET\s+(\S+)\s+(\S+)$} $line -> reference total]
                || ![string is double -strict $total]} {
                error "$spef_path line $number: cannot read '$line'"
            }
            if {[regexp {^\*(\d+)$} $reference -> index]} {
                if {![dict exists $names $index]} {
                    error "$spef_path line $number: *$index is not in the name map"
                }
                set reference [dict get $names $index]
            }
            set key [string map {\\ ""} $reference]
            if {![dict exists $spelling $key]} {
                error "$spef_path line $number: net $reference is not in the netlist"
            }
            if {$scale eq ""} {
                error "$spef_path gives no *C_UNIT before its nets"
            }
            lappend caps [dict get $spelling $key] [expr {$total * $scale}]
        }
    }
    if {[llength $caps] == 0} {
        error "$spef_path holds no net"
    }
    return $caps
}

proc routed_netlist::convert {cdl_path spef_path} {
    variable block
    variable name
    variable ports
    set text [read_text $cdl_path]

    set found [block_ports $text]
    foreach port $ports {
        if {$port ni $found} {
            error "port $port is missing from $block"
        }
    }
    foreach port $found {
        if {$port ni $ports} {
            error "$block has port $port, which the project does not know"
        }
    }
    if {[llength $found] != [llength $ports]} {
        error "$block lists a port twice"
    }

    # SPICE names are not case-sensitive
    set nets [instance_nets $text]
    foreach net $nets {
        if {$net ni $ports && [string toupper $net] in $ports} {
            error "net $net differs from a port only in case"
        }
    }

    # Wiring capacitance, inside the block before its end
    set wires [list "* Wiring capacitance from [file tail $spef_path]"]
    set count 0
    foreach {net cap} [net_caps $spef_path $nets] {
        if {$cap > 0} {
            lappend wires [format "XCW%d %s VSS cparasitic c=%.4gf" [incr count] $net $cap]
        }
    }
    set end [string first "\n.ENDS $block" $text]
    if {$end < 0} {
        error "the block's end is not written as '.ENDS $block'"
    }
    set text "[string range $text 0 $end][join $wires \n][string range $text $end end]"

    set lines [list \
        "* $name: routed block [file tail $cdl_path], written by OpenROAD's write_cdl," \
        "* with the wiring capacitance of [file tail $spef_path]; wrapped by flow/routed_netlist.tcl" \
        [string trimright $text] \
        "" \
        "* Project port order" \
        ".subckt $name $ports" \
        "Xblock $found $block" \
        ".ends $name"]
    return "[join $lines \n]\n"
}

proc routed_netlist::main {argv} {
    if {[llength $argv] != 3} {
        error "usage: tclsh flow/routed_netlist.tcl CDL SPEF OUT"
    }
    lassign $argv cdl_path spef_path out_path
    set text [convert $cdl_path $spef_path]
    set channel [open $out_path w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file tail $argv0] eq "routed_netlist.tcl"} {
    if {[catch {routed_netlist::main $argv} message]} {
        puts stderr "routed_netlist: $message"
        exit 1
    }
}
