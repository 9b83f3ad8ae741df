# ---------------------------------------------------------------------------
# check.tcl  tally of the Tcl tests
# ---------------------------------------------------------------------------
set failures 0
set passes 0

proc check {name condition} {
    global failures passes
    if {$condition} {
        incr passes
        puts "ok   $name"
    } else {
        incr failures
        puts "FAIL $name"
    }
}

proc finish {} {
    global failures passes
    puts "$passes checks passed, $failures failed"
    exit [expr {$failures > 0}]
}
