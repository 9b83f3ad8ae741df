# ---------------------------------------------------------------------------
# figures.tcl  printing the figures of a post as sign-off reads them
# ---------------------------------------------------------------------------

namespace eval figures {}

# Lines "name = value" with five significant digits, from a list of name
# and value pairs; the whole list is checked before anything is printed.
proc figures::format_lines {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "figures need name and value pairs, have [llength $pairs] items"
    }
    set lines {}
    foreach {name value} $pairs {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "bad figure name '$name'"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "figure $name is '$value', not a number"
        }
        lappend lines [format "%s = %.5g" $name $value]
    }
    return $lines
}

# Runs script in the caller's scope for the figures and prints them; any
# error goes to stderr under tag and ends the post with exit status 1.
proc figures::post {tag script} {
    if {[catch {uplevel 1 $script} pairs] || [catch {figures::format_lines $pairs} pairs]} {
        puts stderr "$tag: $pairs"
        exit 1
    }
    puts [join $pairs \n]
}
