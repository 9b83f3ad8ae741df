# ---------------------------------------------------------------------------
# ac_post.tcl  cutoff spread over the input currents of the ac bench
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/ac_post.tcl DIR NAME...
# Reads DIR/ac_NAME.dat for each NAME and prints fc_min_mhz, fc_max_mhz and
# fc_shift_pct; exits 1 if any table is missing or unreadable.

source [file join [file dirname [file normalize [info script]]] acfigures.tcl]

namespace eval ac_post {}

proc ac_post::spread {cutoffs} {
    if {[llength $cutoffs] < 2} {
        error "need two cutoffs or more, have [llength $cutoffs]"
    }
    set low [lindex $cutoffs 0]
    set high $low
    foreach value $cutoffs {
        if {![string is double -strict $value] || $value <= 0} {
            error "bad cutoff $value"
        }
        if {$value < $low} { set low $value }
        if {$value > $high} { set high $value }
    }
    return [list $low $high [expr {100.0 * ($high - $low) / $low}]]
}

if {[info exists argv0] && [file tail $argv0] eq "ac_post.tcl"} {
    if {[llength $argv] < 3} {
        puts stderr "usage: ac_post.tcl DIR NAME NAME ..."
        exit 1
    }
    set folder [lindex $argv 0]
    if {[catch {
        set cutoffs {}
        foreach name [lrange $argv 1 end] {
            set value [acfigures::cutoff [acfigures::read_table [file join $folder ac_$name.dat]]]
            puts "fc_${name}_mhz = [expr {$value / 1e6}]"
            lappend cutoffs $value
        }
        lassign [ac_post::spread $cutoffs] low high shift
    } message]} {
        puts stderr "ac_post: $message"
        exit 1
    }
    puts "fc_min_mhz = [expr {$low / 1e6}]"
    puts "fc_max_mhz = [expr {$high / 1e6}]"
    puts "fc_shift_pct = $shift"
}
