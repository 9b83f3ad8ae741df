# ---------------------------------------------------------------------------
# model.tcl  fits and figures of the behavioural model
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
source [file join [file dirname [file normalize [info script]]] sinefit.tcl]
source [file join [file dirname [file normalize [info script]]] acfigures.tcl]
source [file join [file dirname [file normalize [info script]]] deck.tcl]

namespace eval model {
    variable decks [file join [file dirname [file dirname [file normalize [info script]]]] benches model]
}

# ---------------------------------------------------------------------------
# Element laws
# ---------------------------------------------------------------------------
# Least squares of VEB = offset + vt ln(I) + rs I over every point; returns
# {vt rs offset worst}, worst being the largest residual in volts.
proc model::log_law {currents vebs} {
    if {[llength $currents] != [llength $vebs] || [llength $currents] < 5} {
        error "log law needs five current and VEB pairs or more"
    }
    deck::check_numbers "log law" [concat $currents $vebs]
    foreach name {s11 s12 s13 s22 s23 s33 t1 t2 t3} { set $name 0.0 }
    foreach current $currents veb $vebs {
        if {$current <= 0} {
            error "log law current $current is not positive"
        }
        set x [expr {log($current)}]
        set s11 [expr {$s11 + 1.0}]
        set s12 [expr {$s12 + $x}]
        set s13 [expr {$s13 + $current}]
        set s22 [expr {$s22 + $x * $x}]
        set s23 [expr {$s23 + $x * $current}]
        set s33 [expr {$s33 + $current * $current}]
        set t1 [expr {$t1 + $veb}]
        set t2 [expr {$t2 + $x * $veb}]
        set t3 [expr {$t3 + $current * $veb}]
    }
    lassign [sinefit::solve3 [list [list $s11 $s12 $s13] [list $s12 $s22 $s23] [list $s13 $s23 $s33]] \
        [list $t1 $t2 $t3]] offset vt rs
    if {$vt <= 0} {
        error "log law slope $vt is not positive"
    }
    set worst 0.0
    foreach current $currents veb $vebs {
        set residual [expr {abs($veb - $offset - $vt * log($current) - $rs * $current)}]
        set worst [expr {max($worst, $residual)}]
    }
    return [list $vt $rs $offset $worst]
}

# Slope of VEB against ln(I), a least-squares line through the points
# within a factor span of center
proc model::local_slope {currents vebs center span} {
    if {[llength $currents] != [llength $vebs]} {
        error "local slope needs as many currents as VEBs"
    }
    if {$center <= 0 || $span <= 1} {
        error "bad centre $center or span $span"
    }
    deck::check_numbers "local slope" [concat $currents $vebs]
    set limit [expr {log($span) * (1 + 1e-9)}]
    foreach name {n sx sy sxx sxy} { set $name 0.0 }
    foreach current $currents veb $vebs {
        if {$current <= 0} {
            error "local slope current $current is not positive"
        }
        set x [expr {log($current / $center)}]
        if {abs($x) > $limit} {
            continue
        }
        set n [expr {$n + 1}]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $veb}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $veb}]
    }
    if {$n < 3} {
        error "only [expr {int($n)}] points within a factor $span of $center"
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$denominator <= 0} {
        error "points within a factor $span of $center share one current"
    }
    return [expr {($n * $sxy - $sx * $sy) / $denominator}]
}

# ---------------------------------------------------------------------------
# Small-signal figures
# ---------------------------------------------------------------------------
# Capacitance of a node from rows {freq re im} of its voltage for a unit
# AC current into it, C = Im(1 / Z) / omega, averaged over the rows
proc model::capacitance {rows} {
    if {![llength $rows]} {
        error "no rows for the capacitance"
    }
    set pi [expr {acos(-1)}]
    set sum 0.0
    foreach row $rows {
        if {[llength $row] != 3} {
            error "capacitance row '$row' is not freq re im"
        }
        deck::check_numbers "capacitance row" $row
        lassign $row freq re im
        set norm [expr {$re * $re + $im * $im}]
        if {$freq <= 0 || $norm <= 0} {
            error "zero frequency or response in '$row'"
        }
        set value [expr {-$im / $norm / (2 * $pi * $freq)}]
        if {$value <= 0} {
            error "node is not capacitive at $freq Hz"
        }
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $rows]}]
}

# Fit of an input noise density, S(f) = white + flicker / f in A^2/Hz, to
# rows {freq density} in A/sqrt(Hz). Each point weighs by its relative
# error; a term that comes out negative is dropped and the other refitted.
proc model::noise_fit {rows} {
    if {[llength $rows] < 2} {
        error "noise fit needs two frequencies or more"
    }
    set points {}
    foreach row $rows {
        if {[llength $row] != 2} {
            error "noise row '$row' is not freq density"
        }
        deck::check_numbers "noise row" $row
        lassign $row freq density
        if {$freq <= 0 || $density <= 0} {
            error "noise row '$row' is not positive"
        }
        lappend points [list $freq [expr {$density * $density}]]
    }
    foreach name {aa ab bb ta tb} { set $name 0.0 }
    foreach point $points {
        lassign $point freq psd
        set a [expr {1.0 / $psd}]
        set b [expr {1.0 / ($freq * $psd)}]
        set aa [expr {$aa + $a * $a}]
        set ab [expr {$ab + $a * $b}]
        set bb [expr {$bb + $b * $b}]
        set ta [expr {$ta + $a}]
        set tb [expr {$tb + $b}]
    }
    set det [expr {$aa * $bb - $ab * $ab}]
    if {abs($det) <= 1e-12 * $aa * $bb} {
        error "noise fit needs two distinct frequencies"
    }
    set white [expr {($ta * $bb - $tb * $ab) / $det}]
    set flicker [expr {($aa * $tb - $ab * $ta) / $det}]
    if {$flicker < 0} {
        return [list [expr {$ta / $aa}] 0.0]
    }
    if {$white < 0} {
        return [list 0.0 [expr {$tb / $bb}]]
    }
    return [list $white $flicker]
}

# Percent error of a cutoff against its reference
proc model::error_pct {value reference} {
    deck::check_numbers "cutoff" [list $value $reference]
    if {$reference <= 0 || $value <= 0} {
        error "cutoffs $value and $reference must be positive"
    }
    return [expr {100.0 * abs($value / $reference - 1)}]
}

# ---------------------------------------------------------------------------
# Distortion
# ---------------------------------------------------------------------------
# THD in dBc of samples {time value} from the harmonics 2 to count of freq,
# each fitted over the window [tstart, tstop]
proc model::thd_dbc {samples freq tstart tstop {count 5}} {
    if {$count < 2} {
        error "THD needs the second harmonic at least"
    }
    set fundamental [lindex [sinefit::fit $samples $freq $tstart $tstop] 0]
    if {$fundamental <= 0} {
        error "no fundamental at $freq Hz"
    }
    set power 0.0
    for {set k 2} {$k <= $count} {incr k} {
        set amplitude [lindex [sinefit::fit $samples [expr {$k * $freq}] $tstart $tstop] 0]
        set power [expr {$power + $amplitude * $amplitude}]
    }
    if {$power <= 0} {
        error "harmonics are exactly zero"
    }
    return [expr {10.0 * log10($power / ($fundamental * $fundamental))}]
}

# Window of a distortion run at freq: from the first whole period after
# settle, periods long. Steps of 1/4000 of a period put the floor of a
# linear model near -97 dBc; at 1/1000 it is near -87 dBc. Returns
# {tstart tstop step}.
proc model::thd_window {freq settle periods} {
    deck::check_numbers "THD window" [list $freq $settle $periods]
    if {$freq <= 0 || $settle < 0 || $periods < 1} {
        error "bad THD window: $freq Hz, settle $settle s, $periods periods"
    }
    set period [expr {1.0 / $freq}]
    set tstart [expr {ceil($settle / $period - 1e-9) * $period}]
    return [list $tstart [expr {$tstart + $periods * $period}] [expr {$period / 4000}]]
}

# The subcircuit shelt of the top cell's file, without the file's .include
# lines, since a netlist brings the blocks
proc model::top_cell {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set cell {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+shelt\s} $line]} {
            set inside 1
        }
        if {$inside} {
            lappend cell $line
            if {[regexp -nocase {^\.ends\M} $line]} {
                return [join $cell \n]
            }
        }
    }
    error "$path holds no complete subcircuit shelt"
}

# Makes folder ready for model runs outside signoff: its own .spiceinit
# loads the compiled model, and ngspice is pointed at it
proc model::model_folder {folder osdi} {
    if {![file readable $osdi]} {
        error "$osdi is missing, run make model"
    }
    file mkdir $folder
    deck::write_file [file join $folder .spiceinit] "set num_threads=1\nosdi [file normalize $osdi]"
    set ::env(SPICE_USERINIT_DIR) [file normalize $folder]
}

# THD in dBc of the model of card under a sine of amplitude on dc at freq,
# run in folder; the first 10 us are left to settle and four periods fitted
proc model::thd_run {folder card freq dc amplitude} {
    variable decks
    set folder [file normalize $folder]
    lassign [model::thd_window $freq 10e-6 4] tstart tstop step
    set extra [list ".param thd_dc = $dc thd_amplitude = $amplitude thd_freq = $freq" \
        ".tran $step $tstop 0 $step"]
    deck::run [file join $decks thd.sp] $folder [list $card] $extra {thd.dat}
    set samples [wrdata::columns [file join $folder thd.dat] {0 1} 1000]
    return [model::thd_dbc $samples $freq $tstart $tstop]
}
