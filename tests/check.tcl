# ---------------------------------------------------------------------------
# check.tcl  tally of the Tcl tests
# ---------------------------------------------------------------------------
# check NAME CONDITION counts a pass when CONDITION is true; fails NAME
# SCRIPT PATTERN counts a pass when SCRIPT, run in the caller's scope, raises
# an error whose message matches the glob PATTERN (an error for another
# reason, or none, is a failure). finish prints the tally and exits 1 on
# any failure. scratch NAME TEXT writes TEXT to a file of this run's own
# temporary folder and returns its path. An error outside these ends the test with a Tcl error,
# which is a failure too.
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

proc fails {name script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        set ok [string match $pattern $message]
        check $name $ok
        if {!$ok} {
            puts "     error '$message' does not match '$pattern'"
        }
    } else {
        check $name 0
        puts "     no error, returned '$message'"
    }
}

proc scratch {name text} {
    global scratch_folder
    if {![info exists scratch_folder]} {
        set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set scratch_folder [file join $base tcltest_[pid]]
        file mkdir $scratch_folder
    }
    set path [file join $scratch_folder $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc finish {} {
    global failures passes scratch_folder
    if {[info exists scratch_folder]} {
        file delete -force $scratch_folder
    }
    puts "$passes checks passed, $failures failed"
    exit [expr {$failures > 0}]
}
