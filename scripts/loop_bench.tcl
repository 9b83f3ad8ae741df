# ---------------------------------------------------------------------------
# loop_bench.tcl  loop gains of the front end from seeded operating points
# ---------------------------------------------------------------------------
# Run by signoff as the loop bench, from the project's root, with the
# SIGNOFF_ variables set. At each input current the operating point is
# solved once without seeds, and its node voltages seed the twelve ac runs,
# each of which solves its operating point again. The seeded point must
# equal the unseeded one, so the seeds only save the search.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts deck.tcl]
source [file join $root scripts loop_post.tcl]

namespace eval loop_bench {
    variable decks [file join $root benches loop]
    variable names {bia srv cmp fb s1 s2}
    variable points {0 0 2E-07 200n 5E-05 50u}
    variable tolerance 1e-4
}

proc loop_bench::main {} {
    variable decks
    variable names
    variable points
    variable tolerance
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT PDK} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set folder [file normalize $::env(SIGNOFF_DIR)]
    set includes [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    set cells [file join $::env(PDK_ROOT) $::env(PDK) libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set circuit [list ".include $cells" \
        ".include [file join $::root benches include seq_ready.spice]" \
        ".include [file join $decks circuit.spice]"]

    foreach {label current} $points {
        set extra [concat [list ".param isrc = $current"] $circuit]

        # unseeded operating point
        deck::run [file join $decks op.sp] $folder $includes $extra {loop_op.dat loop_op.ns}
        set unseeded [deck::op_values [file join $folder loop_op.dat] 10]
        set seeds [deck::nodeset [file join $folder loop_op.ns] * {} ""]
        file rename -force [file join $folder op.log] [file join $folder op_$label.log]

        # loop gains
        set tables [lmap name $names {string cat loop_ $name .dat}]
        deck::run [file join $decks gain.sp] $folder $includes [concat $extra $seeds] \
            [concat loop_seeded.dat $tables]
        set seeded [deck::op_values [file join $folder loop_seeded.dat] 10]
        set difference [loop_post::largest_difference $unseeded $seeded]
        if {$difference > $tolerance} {
            error "at $current A the seeded operating point is [expr {$difference * 1e3}] mV from the unseeded one"
        }
        file rename -force [file join $folder gain.log] [file join $folder gain_$label.log]
        foreach name $names {
            file rename -force [file join $folder loop_$name.dat] [file join $folder loop_${name}_$label.dat]
        }
    }
    lassign [loop_post::report $folder [expr {[llength $names] * [llength $points] / 2}]] lines worst
    puts [join $lines \n]
}

if {[catch {loop_bench::main} message]} {
    puts stderr "loop_bench: $message"
    exit 1
}
