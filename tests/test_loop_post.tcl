# ---------------------------------------------------------------------------
# test_loop_post.tcl  worst picking of the loop margins
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts loop_post.tcl]

source [file join $root tests check.tcl]

check "lowest first"   [expr {[loop_post::lowest {a 40 b 60 c 75}] eq {a 40}}]
check "lowest last"    [expr {[loop_post::lowest {c 75 b 60 a 40}] eq {a 40}}]
check "negative wins"  [expr {[lindex [loop_post::lowest {a 12 b -5}] 1] == -5}]
check "empty fails"    [catch {loop_post::lowest {}}]
check "garbage fails"  [catch {loop_post::lowest {a 50 b nan-ish}}]

# seeded against unseeded operating point
check "difference known"    [expr {abs([loop_post::largest_difference {0.8 0.4 0.3} {0.8 0.4003 0.3}] - 3e-4) < 1e-12}]
check "difference in order" [expr {abs([loop_post::largest_difference {0.8 0.4003 0.1} {0.8 0.4 0.1002}] - 3e-4) < 1e-12}]
check "difference reversed" [expr {abs([loop_post::largest_difference {0.8 0.4 0.1002} {0.8 0.4003 0.1}] - 3e-4) < 1e-12}]
check "sign ignored"        [expr {abs([loop_post::largest_difference {0.2} {0.25}] - 0.05) < 1e-12}]
check "short row fails"     [catch {loop_post::largest_difference {0.8 0.4} {0.8}}]
check "empty rows fail"     [catch {loop_post::largest_difference {} {}}]
check "garbled value fails" [catch {loop_post::largest_difference {0.8 nan} {0.8 0.4}}]

# report over a folder of tables: two loops of known margin
set folder [file join [file dirname [file normalize [info script]]] .. build tests loop_post]
file delete -force $folder
file mkdir $folder
proc table {path unity extra} {
    # one pole at 1 kHz and a gain that reaches one at unity without the
    # extra pole; the margin is 90 degrees less the extra pole's phase at
    # the crossing
    set channel [open $path w]
    foreach exponent {3 3.5 4 4.5 5 5.5 6 6.5 7 7.5 8} {
        set f [expr {pow(10, $exponent)}]
        set re 0.0
        set g [expr {$unity / 1e3}]
        set p1 [list 1.0 [expr {$f / 1e3}]]
        set p2 [list 1.0 [expr {$f / $extra}]]
        lassign $p1 a b
        lassign $p2 c d
        set dr [expr {$a * $c - $b * $d}]
        set di [expr {$a * $d + $b * $c}]
        set den [expr {$dr * $dr + $di * $di}]
        puts $channel [format "%.9e %.9e %.9e" $f [expr {$g * $dr / $den}] [expr {-$g * $di / $den}]]
    }
    close $channel
}
table [file join $folder loop_a_0.dat] 1e6 1e6
table [file join $folder loop_b_0.dat] 1e5 1e7
lassign [loop_post::report $folder 2] lines worst
check "report names the worst" [expr {$worst eq "a_0"}]
check "report ends with lowest" [regexp {^pm_min_deg = (\S+)$} [lindex $lines end] -> lowest]
# loop a crosses at 0.786 MHz, where its second pole takes 38.2 degrees
check "lowest is loop a's"  [expr {abs($lowest - 51.83) < 0.5}]
check "wrong count fails"   [catch {loop_post::report $folder 3}]
check "missing folder fails" [catch {loop_post::report [file join $folder none] 2}]

finish
