# ---------------------------------------------------------------------------
# tables.tcl  synthetic tables for the measurement tests
# ---------------------------------------------------------------------------

# A wrdata table with a header line, as benches write it with wr_vecnames
proc table_text {header rows} {
    set text " [join $header { }]\n"
    foreach row $rows {
        foreach value $row {
            append text [format " %.12e" $value]
        }
        append text \n
    }
    return $text
}

# Rows of frequency, real and imaginary part of gain / (1 - x^2 + j x / Q),
# x = f / f0, 50 points a decade from 10 kHz to 30 MHz as the ac bench sweeps
proc second_order {f0 q {gain 1.0}} {
    set rows {}
    set count [expr {int(round(50 * log10(3e7 / 1e4)))}]
    for {set k 0} {$k <= $count} {incr k} {
        set freq [expr {1e4 * pow(10.0, $k / 50.0)}]
        set x [expr {$freq / $f0}]
        set dre [expr {1 - $x * $x}]
        set dim [expr {$x / $q}]
        set d2 [expr {$dre * $dre + $dim * $dim}]
        lappend rows [list $freq [expr {$gain * $dre / $d2}] [expr {-$gain * $dim / $d2}]]
    }
    return $rows
}
