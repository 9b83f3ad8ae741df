# ---------------------------------------------------------------------------
# wrdata.tcl  numeric columns of an ngspice wrdata file
# ---------------------------------------------------------------------------

namespace eval wrdata {}

# Rows of the chosen 0-based columns; blank and # lines are skipped, and a
# missing file, a short line or a field that is not a number is an error.
proc wrdata::columns {path columns} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set row {}
        foreach column $columns {
            if {[llength $fields] <= $column} {
                error "line $lineno of $path has no column $column"
            }
            set value [lindex $fields $column]
            if {![string is double -strict $value]} {
                error "line $lineno of $path is not numeric"
            }
            lappend row $value
        }
        lappend rows $row
    }
    return $rows
}
