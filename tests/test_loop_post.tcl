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

finish
