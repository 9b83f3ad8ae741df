# ---------------------------------------------------------------------------
# test_figures.tcl  printing the figures of a post
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts figures.tcl]
source [file join $root tests check.tcl]

check "five digits"         [expr {[figures::format_lines {a_us 1.234567 b -0.000123456}] eq {{a_us = 1.2346} {b = -0.00012346}}}]
fails "odd list"            {figures::format_lines {a 1 b}} "figures need name and value pairs, have 3 items"
fails "empty list"          {figures::format_lines {}} "figures need name and value pairs, have 0 items"
fails "text value"          {figures::format_lines {a 1 b abc}} "figure b is 'abc', not a number"
fails "nan value"           {figures::format_lines {a nan}} "figure a is 'nan', not a number"
fails "bad name"            {figures::format_lines {{a b} 1}} "bad figure name 'a b'"

# a post prints its figures, or exits 1 with the error on stderr
proc run_post {script} {
    set path [scratch post.tcl "source [list [file join $::root scripts figures.tcl]]\n$script\n"]
    set status [catch {exec tclsh $path 2>@1} output]
    return [list $status $output]
}
lassign [run_post {figures::post demo {list x_ua 2.5 y_v 0.4}}] status output
check "post prints"         [expr {$status == 0 && $output eq "x_ua = 2.5\ny_v = 0.4"}]
lassign [run_post {figures::post demo {error "no table"}}] status output
check "post error exits 1"  [expr {$status == 1 && [string match "demo: no table*" $output]}]
lassign [run_post {figures::post demo {list x_ua 2.5 y_v nan}}] status output
check "post bad value exits 1 and prints nothing" [expr {$status == 1 && [string match "demo: figure y_v is 'nan'*" $output]}]

finish
