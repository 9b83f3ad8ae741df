# ---------------------------------------------------------------------------
# wrdata.tcl  numeric tables of ngspice's wrdata command
# ---------------------------------------------------------------------------
# Every reader of a wrdata file in scripts/ goes through wrdata::read. A
# missing file, a line of the wrong width, a field that is not a number (nan
# and inf included), a missing or unexpected header and too few rows are all
# errors, so that a post whose input is bad exits non-zero instead of
# printing a value.
#
# With "set wr_vecnames" the first line names the columns; a complex vector
# appears as two columns of the same name, read here as NAME.re and NAME.im.
# Without it every line is data. Blank lines and lines that start with # are
# skipped.

namespace eval wrdata {}

# Returns {names rows}: names is empty when header is 0, rows is a list of
# rows of numbers, every row as wide as the first (or as the header).
proc wrdata::read {path header {minimum_rows 1}} {
    if {![file readable $path] || [file isdirectory $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set names {}
    set width -1
    set rows {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$header && $width < 0} {
            set names [wrdata::header_names $path $fields]
            set width [llength $names]
            continue
        }
        if {$width < 0} {
            set width [llength $fields]
        }
        if {[llength $fields] != $width} {
            error "line $lineno of $path has [llength $fields] fields, expected $width"
        }
        foreach value $fields {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "line $lineno of $path holds '$value', not a number"
            }
        }
        lappend rows $fields
    }
    if {$header && $width < 0} {
        error "$path is empty"
    }
    if {[llength $rows] < $minimum_rows} {
        error "$path holds [llength $rows] data rows, fewer than $minimum_rows"
    }
    return [list $names $rows]
}

proc wrdata::header_names {path fields} {
    set names {}
    set index 0
    while {$index < [llength $fields]} {
        set name [lindex $fields $index]
        if {[string is double -strict $name]} {
            error "$path has no header line"
        }
        if {[lindex $fields [expr {$index + 1}]] eq $name} {
            lappend names $name.re $name.im
            incr index 2
        } else {
            lappend names $name
            incr index
        }
    }
    return $names
}

# Rows of the chosen 0-based columns of a file without a header.
proc wrdata::columns {path columns {minimum_rows 1}} {
    lassign [wrdata::read $path 0 $minimum_rows] names rows
    set width [llength [lindex $rows 0]]
    foreach column $columns {
        if {![string is integer -strict $column] || $column < 0 || $column >= $width} {
            error "$path has no column $column"
        }
    }
    set result {}
    foreach row $rows {
        set selected {}
        foreach column $columns {
            lappend selected [lindex $row $column]
        }
        lappend result $selected
    }
    return $result
}

# A file with a header as a dictionary of its columns by name.
proc wrdata::named {path {minimum_rows 2}} {
    lassign [wrdata::read $path 1 $minimum_rows] names rows
    set table [dict create]
    foreach name $names {
        if {[dict exists $table $name]} {
            error "$path names column $name twice"
        }
        dict set table $name {}
    }
    foreach row $rows {
        foreach name $names value $row {
            dict lappend table $name $value
        }
    }
    return $table
}

proc wrdata::column {table name} {
    if {![dict exists $table $name]} {
        error "column $name is missing"
    }
    return [dict get $table $name]
}
