# ---------------------------------------------------------------------------
# test_ac_post.tcl  figures of the ac bench over its input currents
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ac_post.tcl]
source [file join $root tests check.tcl]
source [file join $root tests tables.tcl]
set cases [file join $root tests cases]

# cutoff spread, worst first and last
lassign [ac_post::spread {0.9e6 1.0e6 1.1e6 0.95e6}] low high shift
check "low picked"         [expr {$low == 0.9e6}]
check "high picked"        [expr {$high == 1.1e6}]
check "shift over min"     [expr {abs($shift - 22.2222) < 1e-3}]
lassign [ac_post::spread {1.1e6 0.95e6 1.0e6 0.9e6}] low high shift
check "reverse order low"  [expr {$low == 0.9e6}]
check "reverse order high" [expr {$high == 1.1e6}]
fails "single value"       {ac_post::spread {1e6}} "need two cutoffs or more, have 1"
fails "garbage cutoff"     {ac_post::spread {1e6 abc}} "bad cutoff abc"
fails "zero cutoff"        {ac_post::spread {1e6 0}} "bad cutoff 0"

# worst peaking, first and last
check "worst peak first"   [expr {[ac_post::worst_peak {a 2.5 b 0.3 c 1.0}] eq {a 2.5}}]
check "worst peak last"    [expr {[ac_post::worst_peak {c 1.0 b 0.3 a 2.5}] eq {a 2.5}}]
check "no peak is zero"    [expr {[ac_post::worst_peak {a 0.0 b 0.0}] eq {a 0.0}}]
fails "no peaks"           {ac_post::worst_peak {}} "need name and peaking pairs, have 0 items"
fails "garbage peak"       {ac_post::worst_peak {a 1.0 b x}} "bad peaking x for b"

# a table as benches/ac.sp writes it, half the gain of second_order
proc table {name f0 q} {
    set text ""
    foreach row [second_order $f0 $q 0.5] {
        append text [format "%.10e %.10e %.10e\n" {*}$row]
    }
    return [scratch $name [string trimright $text]]
}

proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            return $value
        }
    }
    error "no figure $name"
}

# 200n: Q = 2 at 0.8 MHz; 1u: Butterworth at 1 MHz; 3u: Q = 1 at 0.9 MHz.
# Cutoffs 1.1876, 1.0 and 1.1448 MHz; peaking 6.3009, 0 and 1.2494 dB;
# falls at twice the cutoff 18.013, 12.304 and 15.613 dB.
table known/ac_200n.dat 0.8e6 2.0
table known/ac_1u.dat 1e6 0.70710678
set folder [file dirname [table known/ac_3u.dat 0.9e6 1.0]]
set lines [ac_post::figures $folder {200n 1u 3u} {1u 3u}]
check "fc 200n"            [expr {abs([figure $lines fc_200n_mhz] - 0.8 * 1.48451) < 2e-3}]
check "fc 1u"              [expr {abs([figure $lines fc_1u_mhz] - 1.0) < 1e-3}]
check "peak 200n"          [expr {abs([figure $lines peak_200n_db] - 6.30089) < 0.005}]
check "peak 1u"            [expr {abs([figure $lines peak_1u_db]) < 1e-6}]
check "peak 3u"            [expr {abs([figure $lines peak_3u_db] - 1.24939) < 0.005}]
check "fall 200n"          [expr {abs([figure $lines atten_2fc_200n_db] - 18.01261) < 0.02}]
check "fall 1u"            [expr {abs([figure $lines atten_2fc_1u_db] - 12.30449) < 0.02}]
check "fall 3u"            [expr {abs([figure $lines atten_2fc_3u_db] - 15.61297) < 0.02}]
check "spread without 200n, low"  [expr {abs([figure $lines fc_min_mhz] - 1.0) < 1e-3}]
check "spread without 200n, high" [expr {abs([figure $lines fc_max_mhz] - 0.9 * 1.27202) < 1e-3}]
check "spread without 200n, shift" [expr {abs([figure $lines fc_shift_pct] - 14.482) < 0.2}]
check "worst peak over all" [expr {abs([figure $lines peak_db] - 6.30089) < 0.005}]
check "thirteen figures"   [expr {[llength $lines] == 13}]
set lines [ac_post::figures $folder {3u 1u 200n} {3u 1u}]
check "worst peak, other order" [expr {abs([figure $lines peak_db] - 6.30089) < 0.005}]
set lines [ac_post::figures $folder {1u 3u} {1u 3u}]
check "worst peak without 200n" [expr {abs([figure $lines peak_db] - 1.24939) < 0.005}]

fails "spread outside currents" {ac_post::figures $folder {1u 3u} {1u 10u}} "spread current 10u is not among 1u 3u"
fails "one spread current"     {ac_post::figures $folder {1u 3u} {1u}} "need two cutoffs or more, have 1"
fails "current named twice"    {ac_post::figures $folder {1u 1u 3u} {1u 3u}} "a current is named twice in *"
fails "bad current name"       {ac_post::figures $folder {1u ../x} {1u 3u}} "bad current name '../x'"
fails "missing table"          {ac_post::figures $folder {1u 3u 10u} {1u 3u}} "10u: cannot read *ac_10u.dat"
file copy [file join $cases acfigures_garbled.dat] [file join $folder ac_30u.dat]
fails "garbled table"          {ac_post::figures $folder {1u 30u} {1u 30u}} "30u: line 3 of *ac_30u.dat holds 'x', not a number"
table flat/ac_1u.dat 1e9 0.7
fails "no cutoff in the sweep" {ac_post::figures [file join [file dirname $folder] flat] {1u} {}} "1u: no -3 dB point within the sweep"

# the post as sign-off runs it
set post [file join $root scripts ac_post.tcl]
set status [catch {exec tclsh $post $folder -currents 200n,1u,3u -spread 1u,3u 2>@1} output]
check "post prints"        [expr {$status == 0 && [llength [split $output \n]] == 13
                                  && [string match "fc_200n_mhz = 1.18*" $output]}]
set status [catch {exec tclsh $post $folder -currents 1u,10u -spread 1u,10u 2>@1} output]
check "post missing table exits 1" [expr {$status == 1 && [string match "ac_post: 10u: cannot read*" $output]}]
set status [catch {exec tclsh $post $folder 1u 3u 2>@1} output]
check "post old usage exits 1"     [expr {$status == 1 && [string match "usage:*" $output]}]

finish
