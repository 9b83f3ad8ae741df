# ---------------------------------------------------------------------------
# deck.tcl  ngspice deck runs, seeds and results for command benches
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval deck {}

proc deck::check_numbers {what values} {
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$what holds '$value', not a number"
        }
    }
}

# ---------------------------------------------------------------------------
# Operating-point seeds
# ---------------------------------------------------------------------------
# .nodeset lines from ngspice's wrnodev file of a block run: nodes inside
# instance and the nets named in nets are kept, with prefix put before each
# name, and every other node is dropped; the nets of keep stay as they are.
# An instance of * keeps every node, for a rerun of the same circuit.
proc deck::nodeset {path instance nets prefix {keep {}}} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^\.ic v\(([^()\s]+)\) = (\S+)$} $line -> name value]} {
            error "$path: unreadable line '$line'"
        }
        deck::check_numbers "$path node $name" [list $value]
        if {$instance eq "*" || [string first "$instance." $name] == 0 || $name in $nets} {
            lappend lines ".nodeset v($prefix$name) = $value"
        } elseif {$name in $keep} {
            lappend lines ".nodeset v($name) = $value"
        }
    }
    if {![llength $lines]} {
        error "$path holds no node of $instance"
    }
    return $lines
}

# ---------------------------------------------------------------------------
# ngspice results
# ---------------------------------------------------------------------------
# The values of an operating-point table written by wrdata under
# wr_singlescale: one row, whose first column is the plot's scale (the
# circuit's first node), followed by count values
proc deck::op_values {path count} {
    lassign [wrdata::read $path 0 1] names rows
    if {[llength $rows] != 1} {
        error "$path holds [llength $rows] rows, expected one"
    }
    set row [lindex $rows 0]
    if {[llength $row] != $count + 1} {
        error "$path holds [expr {[llength $row] - 1}] values, expected $count"
    }
    return [lrange $row 1 end]
}

# Lines "name = value" of a dictionary, in its order
proc deck::figure_lines {figures} {
    set lines {}
    dict for {name value} $figures {
        deck::check_numbers $name [list $value]
        lappend lines "$name = $value"
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Deck runs
# ---------------------------------------------------------------------------
proc deck::write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Writes the deck template into folder with the .include lines of includes
# and the lines of extra after its title, runs ngspice there and checks its
# log. Each file of outputs must be written by the run.
proc deck::run {template folder includes extra outputs} {
    if {![file readable $template]} {
        error "cannot read $template"
    }
    set channel [open $template r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set name [file rootname [file tail $template]]
    set folder [file normalize $folder]

    set text [lindex $lines 0]
    foreach include $includes {
        append text "\n.include $include"
    }
    foreach line $extra {
        append text "\n$line"
    }
    append text \n[join [lrange $lines 1 end] \n]
    set deck [file join $folder $name.sp]
    deck::write_file $deck $text

    foreach output $outputs {
        file delete [file join $folder $output]
    }
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    if {$failed} {
        error "$name: ngspice failed ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{^\s*Error\M} {aborted} {[Tt]imestep too small}} {
        if {[regexp -line -- $pattern $text line]} {
            error "$name: '[string trim $line]' in $log"
        }
    }
    foreach output $outputs {
        if {![file exists [file join $folder $output]]} {
            error "$name: $output was not written, see $log"
        }
    }
}
