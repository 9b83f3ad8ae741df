#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# blif_to_spice.tcl  mapped BLIF netlist to a SPICE subcircuit
# ---------------------------------------------------------------------------
namespace eval blif_to_spice {
    variable usage {tclsh scripts/blif_to_spice.tcl -blif FILE -cells FILE -name SUBCKT -ports "VDD VSS ..." [-supplies "VDD VSS"] [-wire_ff FF] -out FILE}
}

# Options
proc blif_to_spice::parse_options {argv} {
    array set options {-supplies {VDD VSS} -wire_ff 0}
    if {[llength $argv] % 2} {
        error "options come in pairs"
    }
    foreach {key value} $argv {
        if {$key ni {-blif -cells -name -ports -supplies -wire_ff -out}} {
            error "unknown option $key"
        }
        set options($key) $value
    }
    foreach key {-blif -cells -name -ports -out} {
        if {![info exists options($key)]} {
            error "missing option $key, usage: $blif_to_spice::usage"
        }
    }
    if {![string is double -strict $options(-wire_ff)] || $options(-wire_ff) < 0} {
        error "-wire_ff must be a number of femtofarads, not $options(-wire_ff)"
    }
    return [array get options]
}

proc blif_to_spice::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Kit subcircuit pin orders
proc blif_to_spice::read_cells {path} {
    set pins [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> cell rest]} {
            set ports {}
            foreach word $rest {
                if {[string first = $word] >= 0} break
                lappend ports $word
            }
            dict set pins $cell $ports
        }
    }
    if {[dict size $pins] == 0} {
        error "no subcircuit in $path"
    }
    return $pins
}

# BLIF reader
# Continuation lines are joined and comments dropped. Only one flat model of
# .subckt instances is accepted: logic left as .names or .latch has no cell.
proc blif_to_spice::read_blif {path} {
    set lines {}
    set pending ""
    foreach line [split [read_text $path] \n] {
        regsub {#.*$} $line "" line
        set line [string trim $line]
        if {[string index $line end] eq "\\"} {
            append pending [string range $line 0 end-1] " "
            continue
        }
        set line [string trim "$pending$line"]
        set pending ""
        if {$line ne ""} {
            lappend lines $line
        }
    }
    if {$pending ne ""} {
        error "$path ends inside a continued line"
    }

    set model ""
    set inputs {}
    set outputs {}
    set instances {}
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        if {$ended} {
            error "$path has text after .end: $line"
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        switch -- $keyword {
            .model {
                if {$model ne "" || [llength $words] != 2} {
                    error "$path needs exactly one .model with a name"
                }
                set model [lindex $words 1]
            }
            .inputs {
                lappend inputs {*}[lrange $words 1 end]
            }
            .outputs {
                lappend outputs {*}[lrange $words 1 end]
            }
            .subckt {
                if {[llength $words] < 3} {
                    error "$path: .subckt without connections: $line"
                }
                set connections [dict create]
                foreach pair [lrange $words 2 end] {
                    if {![regexp {^([^=]+)=([^=]+)$} $pair -> pin net]} {
                        error "$path: bad connection '$pair' in: $line"
                    }
                    if {[dict exists $connections $pin]} {
                        error "$path: pin $pin connected twice in: $line"
                    }
                    dict set connections $pin $net
                }
                lappend instances [list [lindex $words 1] $connections]
            }
            .end {
                set ended 1
            }
            default {
                error "$path: unsupported line: $line"
            }
        }
    }
    if {$model eq ""} {
        error "$path has no .model"
    }
    if {!$ended} {
        error "$path has no .end"
    }
    if {[llength $instances] == 0} {
        error "$path has no cell"
    }
    return [dict create model $model inputs $inputs outputs $outputs instances $instances]
}

# Net names
# Node names in ngspice ignore case, so every internal net gets an n_ prefix
# and each name is checked against those already taken without case.
proc blif_to_spice::net_name {net names_var taken_var} {
    upvar $names_var names $taken_var taken
    if {[dict exists $names $net]} {
        return [dict get $names $net]
    }
    if {$net in {$true $false $undef}} {
        error "constant $net left in the netlist"
    }
    regsub -all {[^A-Za-z0-9_]+} $net _ base
    set base n_[string trim $base _]
    set name $base
    set suffix 0
    while {[dict exists $taken [string tolower $name]]} {
        set name ${base}_[incr suffix]
    }
    dict set taken [string tolower $name] 1
    dict set names $net $name
    return $name
}

# Conversion
# Every cell must be a subcircuit of the cells file, and every pin other than
# the supplies must be connected, so a floating gate cannot slip through.
proc blif_to_spice::convert {options} {
    set cells [read_cells [dict get $options -cells]]
    set netlist [read_blif [dict get $options -blif]]
    set ports [dict get $options -ports]
    set supplies [dict get $options -supplies]

    foreach supply $supplies {
        if {$supply ni $ports} {
            error "supply $supply is not a port"
        }
    }
    set wanted [lsort [lmap port $ports {string toupper $port}]]
    set found [lsort [lmap port [concat $supplies [dict get $netlist inputs] [dict get $netlist outputs]] {string toupper $port}]]
    if {$wanted ne $found} {
        error "ports differ: the subcircuit wants {$ports}, the netlist has\
               {$supplies [dict get $netlist inputs] [dict get $netlist outputs]}"
    }

    set names [dict create]
    set taken [dict create]
    foreach port $ports {
        if {[dict exists $taken [string tolower $port]]} {
            error "port $port given twice"
        }
        dict set taken [string tolower $port] 1
        dict set names $port $port
    }

    set body {}
    set pin_count [dict create]
    set index 0
    foreach instance [dict get $netlist instances] {
        lassign $instance cell connections
        incr index
        if {![dict exists $cells $cell]} {
            error "cell $cell is not in [dict get $options -cells]"
        }
        set order [dict get $cells $cell]
        dict for {pin net} $connections {
            if {$pin ni $order || $pin in $supplies} {
                error "cell $cell has no signal pin $pin"
            }
        }
        set nodes {}
        foreach pin $order {
            if {$pin in $supplies} {
                lappend nodes $pin
            } elseif {[dict exists $connections $pin]} {
                set node [net_name [dict get $connections $pin] names taken]
                lappend nodes $node
                dict incr pin_count $node
            } else {
                error "pin $pin of $cell (instance $index) is not connected"
            }
        }
        lappend body "X$index [join $nodes] $cell"
    }

    # Wire loads
    set wire_ff [dict get $options -wire_ff]
    if {$wire_ff > 0} {
        set ground [lindex $supplies end]
        set load 0
        foreach node [lsort [dict keys $pin_count]] {
            if {$node in $supplies} continue
            set farads [format %.3g [expr {$wire_ff * [dict get $pin_count $node]}]]
            lappend body "XCP[incr load] $node $ground cparasitic c=${farads}f"
        }
    }

    set name [dict get $options -name]
    set lines [list \
        "* $name: gates from [file tail [dict get $options -blif]], written by blif_to_spice.tcl" \
        ".subckt $name [join $ports]"]
    lappend lines {*}$body ".ends $name"
    return "[join $lines \n]\n"
}

proc blif_to_spice::main {argv} {
    set options [parse_options $argv]
    set text [convert $options]
    set out [dict get $options -out]
    set temporary $out.part
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {blif_to_spice::main $argv} message]} {
        puts stderr "blif_to_spice: $message"
        exit 1
    }
}
