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

proc routed_netlist::convert {cdl_path} {
    variable block
    variable name
    variable ports
    if {[catch {open $cdl_path r} channel]} {
        error "cannot read $cdl_path"
    }
    set text [read $channel]
    close $channel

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
    foreach line [logical_lines $text] {
        if {![string match -nocase "X*" $line]} continue
        foreach net [lrange [regexp -all -inline {\S+} $line] 1 end-1] {
            if {$net ni $ports && [string toupper $net] in $ports} {
                error "net $net differs from a port only in case"
            }
        }
    }

    set lines [list \
        "* $name: routed block [file tail $cdl_path], written by OpenROAD's write_cdl," \
        "* wrapped by flow/routed_netlist.tcl" \
        [string trimright $text] \
        "" \
        "* Project port order" \
        ".subckt $name $ports" \
        "Xblock $found $block" \
        ".ends $name"]
    return "[join $lines \n]\n"
}

proc routed_netlist::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh flow/routed_netlist.tcl CDL OUT"
    }
    lassign $argv cdl_path out_path
    set text [convert $cdl_path]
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
