# ---------------------------------------------------------------------------
# test_wrdata.tcl  reading ngspice wrdata tables
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts wrdata.tcl]
source [file join $root tests check.tcl]
set cases [file join $root tests cases]

# named columns, a complex vector as .re and .im
set table [wrdata::named [file join $cases wrdata_complex.txt]]
check "complex real part"     [expr {[wrdata::column $table v(loopa).re] eq {2.00000000e-01 1.90000000e-01}}]
check "complex imaginary part" [expr {[wrdata::column $table v(loopb).im] eq {0.00000000e+00 1.00000000e-03}}]
check "scale column"          [expr {[wrdata::column $table frequency] eq {1.00000000e+03 2.00000000e+03}}]
check "five names"            [expr {[lsort [dict keys $table]] eq [lsort {frequency v(loopa).re v(loopa).im v(loopb).re v(loopb).im}]}]
fails "missing column" {wrdata::column $table v(loopc).re} {column v(loopc).re is missing}

# a table without a header, columns chosen by index, comments and blanks skipped
set plain [scratch plain.dat "# comment\n1e3 1.0 -2.0\n\n2e3 0.5 -4.0\n"]
check "columns by index"      [expr {[wrdata::columns $plain {2 0}] eq {{-2.0 1e3} {-4.0 2e3}}}]
check "read gives no names"   [expr {[lindex [wrdata::read $plain 0] 0] eq {}}]
fails "column out of range"   {wrdata::columns $plain {0 3}} "*has no column 3"
fails "too few rows"          {wrdata::columns $plain {0 1} 3} "*holds 2 data rows, fewer than 3"

# the header must be where it is expected, and only there
fails "no header"             {wrdata::named [file join $cases startup_no_header.txt]} "*startup_no_header.txt has no header line"
fails "unexpected header"     {wrdata::columns [file join $cases wrdata_complex.txt] {0 1}} "line 1 of *holds 'frequency', not a number"
fails "empty named file"      {wrdata::named [scratch empty.txt "\n"]} "*empty.txt is empty"
fails "header only"           {wrdata::named [scratch header_only.txt " time v(a)\n"] 1} "*holds 0 data rows, fewer than 1"

# bad files fail
fails "missing file"          {wrdata::named [file join $cases no_such_file.txt]} "cannot read *no_such_file.txt"
fails "folder as file"        {wrdata::columns $cases {0}} "cannot read *"
fails "garbled number"        {wrdata::named [file join $cases startup_garbled.txt]} "line 3 of *holds '1.0000000X-06', not a number"
fails "short row"             {wrdata::named [file join $cases startup_short_row.txt]} "line 3 of *has 4 fields, expected 5"
fails "long row"              {wrdata::columns [scratch long.dat "1 2\n3 4 5\n"] {0}} "line 2 of *has 3 fields, expected 2"
fails "garbled plain table"   {wrdata::columns [file join $cases acfigures_garbled.dat] {0 1 2}} "line 3 of *holds 'x', not a number"
fails "nan-ish field"         {wrdata::columns [file join $cases sinefit_garbled.dat] {0 1}} "line 3 of *holds 'nan-ish', not a number"
fails "nan field"             {wrdata::columns [scratch nan.dat "1 2\n2 -nan\n"] {0 1}} "line 2 of *holds '-nan', not a number"
fails "inf field"             {wrdata::columns [scratch inf.dat "1 inf\n2 3\n"] {0 1}} "line 1 of *holds 'inf', not a number"
fails "missing named column"  {wrdata::column [wrdata::named [file join $cases startup_no_vset.txt]] v(vset)} {column v(vset) is missing}

finish
