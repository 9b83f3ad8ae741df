# ---------------------------------------------------------------------------
# ac_post.tcl  cutoff, peaking and attenuation over the input currents
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/ac_post.tcl DIR -currents NAME,NAME,... -spread NAME,NAME,...
# Reads DIR/ac_NAME.dat, the closed-loop response that benches/ac.sp writes
# for each input current NAME. Prints for each NAME of -currents:
#   fc_NAME_mhz         the -3 dB frequency
#   peak_NAME_db        the largest gain over the sweep against the
#                       low-frequency gain (none for an ideal Butterworth pair)
#   atten_2fc_NAME_db   the fall at twice the cutoff against the
#                       low-frequency gain (12.3 dB for a Butterworth pair)
# then fc_min_mhz, fc_max_mhz and fc_shift_pct over the -spread currents
# alone (a subset of -currents) and peak_db, the worst peaking over every
# current. The low-frequency gain is that of the lowest swept frequency.
# Exits 1 if any table is missing or unreadable or a figure cannot be found.

source [file join [file dirname [file normalize [info script]]] acfigures.tcl]

namespace eval ac_post {}

# lowest cutoff, highest and their spread in percent of the lowest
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

# largest peaking of a list of name and value pairs, as {name value}
proc ac_post::worst_peak {peaks} {
    if {![llength $peaks] || [llength $peaks] % 2} {
        error "need name and peaking pairs, have [llength $peaks] items"
    }
    set worst {}
    foreach {name value} $peaks {
        if {![string is double -strict $value]} {
            error "bad peaking $value for $name"
        }
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $name $value]
        }
    }
    return $worst
}

# fc_hz, peak_db and atten_2fc_db of one response table
proc ac_post::table_figures {rows} {
    set cutoff [acfigures::cutoff $rows]
    return [list $cutoff [acfigures::peaking $rows] \
        [acfigures::attenuation $rows [expr {2.0 * $cutoff}]]]
}

# Figure lines for the tables in folder; currents and spread are lists of
# names, spread a subset of currents
proc ac_post::figures {folder currents spread} {
    if {![llength $currents]} {
        error "no input currents"
    }
    foreach name [concat $currents $spread] {
        if {![regexp {^[0-9]+[a-z]?$} $name]} {
            error "bad current name '$name'"
        }
    }
    if {[llength [lsort -unique $currents]] != [llength $currents]} {
        error "a current is named twice in $currents"
    }
    foreach name $spread {
        if {$name ni $currents} {
            error "spread current $name is not among $currents"
        }
    }
    set lines {}
    set peaks {}
    foreach name $currents {
        set path [file join $folder ac_$name.dat]
        if {[catch {ac_post::table_figures [acfigures::read_table $path]} result]} {
            error "$name: $result"
        }
        lassign $result cutoff($name) peak atten
        lappend lines "fc_${name}_mhz = [expr {$cutoff($name) / 1e6}]"
        lappend lines "peak_${name}_db = $peak"
        lappend lines "atten_2fc_${name}_db = $atten"
        lappend peaks $name $peak
    }
    set values {}
    foreach name $spread {
        lappend values $cutoff($name)
    }
    lassign [ac_post::spread $values] low high shift
    lappend lines "fc_min_mhz = [expr {$low / 1e6}]"
    lappend lines "fc_max_mhz = [expr {$high / 1e6}]"
    lappend lines "fc_shift_pct = $shift"
    lappend lines "peak_db = [lindex [ac_post::worst_peak $peaks] 1]"
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq "ac_post.tcl"} {
    if {[llength $argv] != 5 || [lindex $argv 1] ne "-currents" || [lindex $argv 3] ne "-spread"} {
        puts stderr "usage: ac_post.tcl DIR -currents NAME,NAME,... -spread NAME,NAME,..."
        exit 1
    }
    lassign $argv folder - currents - spread
    if {[catch {ac_post::figures $folder [split $currents ,] [split $spread ,]} lines]} {
        puts stderr "ac_post: $lines"
        exit 1
    }
    puts [join $lines \n]
}
