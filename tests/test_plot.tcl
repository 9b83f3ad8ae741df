# ---------------------------------------------------------------------------
# test_plot.tcl  PNG plots and the run folders they read
# ---------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plot.tcl]
source [file join $root tests check.tcl]
set cases [file join $root tests cases]
set script [file join $root scripts plot.tcl]

# ---------------------------------------------------------------------------
# PNG reader of the tests
# ---------------------------------------------------------------------------
# Checks the signature, every chunk's CRC and the chunk order, and returns
# width, height and the palette index of every pixel.
proc read_png {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    if {[string range $bytes 0 7] ne "\x89PNG\r\n\x1a\n"} {
        error "$path has no PNG signature"
    }
    set offset 8
    set types {}
    set idat ""
    while {$offset < [string length $bytes]} {
        binary scan $bytes @${offset}Iu length
        set type [string range $bytes [expr {$offset + 4}] [expr {$offset + 7}]]
        set data [string range $bytes [expr {$offset + 8}] [expr {$offset + 7 + $length}]]
        binary scan $bytes @[expr {$offset + 8 + $length}]Iu crc
        if {$crc != [zlib crc32 $type$data]} {
            error "chunk $type of $path has a bad CRC"
        }
        lappend types $type
        switch $type {
            IHDR { binary scan $data IuIucccc width height depth kind compression filter }
            IDAT { append idat $data }
        }
        set offset [expr {$offset + 12 + $length}]
    }
    if {$types ne {IHDR PLTE IDAT IEND}} {
        error "$path holds chunks $types"
    }
    if {$depth != 8 || $kind != 3} {
        error "$path is not an 8-bit palette image"
    }
    set raw [zlib decompress $idat]
    if {[string length $raw] != $height * ($width + 1)} {
        error "$path holds [string length $raw] image bytes"
    }
    set pixels {}
    for {set y 0} {$y < $height} {incr y} {
        set start [expr {$y * ($width + 1)}]
        binary scan [string index $raw $start] cu filter
        if {$filter != 0} {
            error "row $y of $path uses filter $filter"
        }
        binary scan [string range $raw [expr {$start + 1}] [expr {$start + $width}]] cu* row
        lappend pixels {*}$row
    }
    return [dict create width $width height $height pixels $pixels]
}

proc at {image x y} {
    return [lindex [dict get $image pixels] [expr {$y * [dict get $image width] + $x}]]
}

set white [plot::colour white]
set black [plot::colour black]
set red   [plot::colour red]
set blue  [plot::colour blue]
set green [plot::colour green]

# ---------------------------------------------------------------------------
# Known points on known axes
# ---------------------------------------------------------------------------
# The frame of a 640 x 400 chart runs from x 72 to 616 and y 336 up to 32.
set folder [file dirname [scratch plots/.keep ""]]
set png [file join $folder lines.png]
set frame [plot::chart $png {
    xrange {0 10} yrange {0 10} legend {top left} footer "run at nokit"
    curves {
        {label low  points {0 2 10 2} colour red}
        {label high points {0 8 10 8} colour blue}
        {label edge points {2.5 0 2.5 10} colour green}
    }
}]
set image [read_png $png]
set channel [open $png rb]
set bytes [read $channel]
close $channel
binary scan [string range $bytes end-3 end] H8 iend_crc
check "PNG signature"               [expr {[string range $bytes 0 7] eq "\x89PNG\r\n\x1a\n"}]
check "IEND chunk and its CRC"      [expr {[string range $bytes end-7 end-4] eq "IEND" && $iend_crc eq "ae426082"}]
set broken [file join $folder broken.png]
set channel [open $broken wb]
puts -nonewline $channel [string replace $bytes 100 100 [format %c [expr {([scan [string index $bytes 100] %c] + 1) % 256}]]]
close $channel
fails "corrupted PNG is caught"     {read_png $broken} "chunk IDAT of *broken.png has a bad CRC"
check "frame of a 640 x 400 chart"  [expr {$frame eq {72 32 616 336}}]
check "image is 640 x 400"          [expr {[dict get $image width] == 640 && [dict get $image height] == 400}]
check "y = 2 on row 275"            [expr {[at $image 500 275] == $red}]
check "y = 8 on row 93"             [expr {[at $image 500 93] == $blue}]
check "y = 2 not on the mirrored row" [expr {[at $image 500 93] != $red && [at $image 500 214] != $red}]
check "x = 2.5 on column 208"       [expr {[at $image 208 200] == $green}]
check "x = 2.5 not on column 344"   [expr {[at $image 344 200] != $green && [at $image 206 200] != $green}]
check "frame corner drawn"          [expr {[at $image 72 336] == $black && [at $image 616 32] == $black}]
check "outside the frame is white"  [expr {[at $image 630 200] == $white}]
check "PNG rows in drawing order"   [expr {[plot::pixel 500 275] == [at $image 500 275] && [plot::pixel 208 200] == [at $image 208 200]}]
set footer_rows [lrange [dict get $image pixels] [expr {388 * 640}] [expr {396 * 640 - 1}]]
check "footer in the last rows"     [expr {[lsearch $footer_rows [plot::colour grey]] >= 0}]

# mapping, linear and log, and a point off the frame is clipped
check "linear position"             [expr {[plot::position lin {0 10} 72 616 2.5] == 208.0}]
check "linear position upward"      [expr {[plot::position lin {0 10} 336 32 2] == 275.2}]
check "log position of 10k"         [expr {abs([plot::position log {1e3 1e6} 72 616 1e4] - (72 + 544 / 3.0)) < 1e-9}]
check "clip to the frame"           [expr {[plot::clip_segment 0 0 20 0 5 -1 10 1] eq {5.0 0.0 10.0 0.0}}]
check "segment outside is dropped"  [expr {[plot::clip_segment 0 5 20 5 0 0 10 1] eq {}}]

# ---------------------------------------------------------------------------
# Ticks and labels
# ---------------------------------------------------------------------------
lassign [plot::ticks log {1e3 1e6}] majors minors
check "log majors at decades"       [expr {$majors eq {{1000.0 1k} {10000.0 10k} {100000.0 100k} {1000000.0 1M}}}]
check "log minors 2 to 9, unlabelled" [expr {[llength $minors] == 24 && [lindex $minors 0] eq {2000.0 {}}}]
lassign [plot::ticks log {1 20}] majors minors
check "short log axis labels 2 and 5" [expr {[lsearch -exact -index 1 $minors 5] >= 0 && [lsearch -exact -index 1 $minors 20] >= 0 && [lsearch -exact -index 1 $minors 3] < 0}]
lassign [plot::ticks lin {-60 10}] majors minors
check "linear ticks every 10"       [expr {$majors eq {{-60.0 -60} {-50.0 -50} {-40.0 -40} {-30.0 -30} {-20.0 -20} {-10.0 -10} {0.0 0} {10.0 10}}}]
lassign [plot::ticks lin {0 1}] majors minors
check "decimal labels"              [expr {[lindex $majors 1 1] eq "0.2" && [lindex $majors end 1] eq "1.0"}]
check "SI labels"                   [expr {[plot::si 1e-7] eq "100n" && [plot::si 3e7] eq "30M" && [plot::si 4.7e-12] eq "4.7p" && [plot::si 1] eq "1" && [plot::si 0] eq "0"}]

# the major log tick of 10k on column 253, 5 pixels long; the minor of 2k
# on column 127, 3 pixels long
set png [file join $folder log.png]
plot::chart $png {xscale log xrange {1e3 1e6} yrange {0 1} curves {{label a points {1e3 0.5 1e6 0.5}}}}
set image [read_png $png]
check "major tick at 10k"           [expr {[at $image 253 341] == $black && [at $image 254 341] == $white}]
check "minor tick at 2k"            [expr {[at $image 127 339] == $black && [at $image 127 341] == $white}]

# ---------------------------------------------------------------------------
# Picks, in both orders
# ---------------------------------------------------------------------------
check "worst by point"              [expr {[plot::worst_by_point {{1 5 3} {4 2 3}}] eq {4 5 3}}]
check "worst by point, swapped"     [expr {[plot::worst_by_point {{4 2 3} {1 5 3}}] eq {4 5 3}}]
check "linear range"                [expr {[plot::auto_range lin {3 -1 7.2}] eq {-2.0 8.0}}]
check "linear range, reversed"      [expr {[plot::auto_range lin {7.2 -1 3}] eq {-2.0 8.0}}]
proc range_is {range low high} {
    lassign $range a b
    return [expr {abs($a / $low - 1) < 1e-12 && abs($b / $high - 1) < 1e-12}]
}
check "log range to decades"        [range_is [plot::auto_range log {2e-7 5e-5}] 1e-7 1e-4]
check "log range, reversed"         [range_is [plot::auto_range log {5e-5 2e-7}] 1e-7 1e-4]
fails "worst of unequal lists"      {plot::worst_by_point {{1 2} {1 2 3}}} "lists of 2 and 3 values"

# ---------------------------------------------------------------------------
# A run folder: dc at two corners swapped between nominal and sample
# ---------------------------------------------------------------------------
proc dc_log {values} {
    set text "Note: Dynamic gmin stepping completed\n"
    foreach value $values {
        append text "transfer_err_pct = $value\nsense_err_mv = 1.5\n"
    }
    return $text
}
set low  {1 2 3 4 5 6 7 8}
set high {8 7 6 5 4 3 2 1}
foreach {corner nominal sample} [list tt $low $high slow $high $low fast $low $low] {
    scratch run/spec/dc/$corner/run.log [dc_log $nominal]
    scratch run/spec/dc/${corner}_sample_1/run.log [dc_log $sample]
}
set run [file join $scratch_folder run]
set curves [plot::dc_data $run]
set worst {8 7 6 5 5 6 7 8}
check "worst of nominal and sample"  [expr {[dict get [lindex $curves 0] points] eq [plot::interleave $plot::dc_currents $worst]}]
check "worst of sample and nominal"  [expr {[dict get [lindex $curves 2] points] eq [plot::interleave $plot::dc_currents $worst]}]
check "nominal kept dashed"          [expr {[dict get [lindex $curves 1] dashed] && [dict get [lindex $curves 1] points] eq [plot::interleave $plot::dc_currents $low]}]
check "first current is 200 nA"      [expr {[lindex [dict get [lindex $curves 0] points] 0] == 200e-9}]
check "sample count in the legend"   [expr {[dict get [lindex $curves 4] label] eq "fast, worst of nominal and 1 samples"}]

# whole-chart run through the command line
set out [file join $folder dc.png]
set status [catch {exec tclsh $script dc $run $out "run at nokit"} message]
check "dc chart from the command line" [expr {!$status && [file exists $out]}]

# a garbled, a short and a missing run fail and leave no picture
scratch run/spec/dc/slow_sample_1/run.log "transfer_err_pct = 1.2x\n"
fails "garbled figure"               {plot::dc_data $run} "line 1 of *slow_sample_1/run.log gives transfer_err_pct as '1.2x', not a number"
set channel [open $out rb]
set good [read $channel]
close $channel
set status [catch {exec tclsh $script dc $run $out "run at nokit"} message]
set channel [open $out rb]
set kept [read $channel]
close $channel
check "garbled run exits 1"          [expr {$status && [string match "*plot: line 1 of*" $message]}]
check "earlier picture kept"         [expr {$kept eq $good && ![file exists $out.part]}]
set status [catch {exec tclsh $script dc $run [file join $folder new.png] "run at nokit"} message]
check "garbled run writes no PNG"    [expr {$status && ![file exists [file join $folder new.png]]}]
scratch run/spec/dc/slow_sample_1/run.log [dc_log {1 2 3 4 5 6 7}]
fails "seven currents"               {plot::dc_data $run} "*gives transfer_err_pct 7 times, expected 8"
scratch run/spec/dc/slow_sample_1/run.log [dc_log $low]
file delete -force [file join $run spec dc fast_sample_1]
fails "no samples"                   {plot::dc_data $run} "no mismatch samples of fast in *"
file delete -force [file join $run spec dc fast]
fails "missing corner"               {plot::dc_data $run} "no run folder */dc/fast"
fails "missing log"                  {plot::log_values [file join $run no_such.log] x} "cannot read *no_such.log"
fails "figure twice"                 {plot::log_value [scratch twice.log "tpd = 1\ntpd = 2\n"] tpd} "*twice.log gives tpd 2 times"
fails "figure absent"                {plot::log_value [scratch none.log "trdy = 1\n"] tpd} "*none.log gives no tpd"
check "padded meas line"             [expr {[plot::log_value [scratch meas.log "ifinal   =  2.0e-05 from=  1.2e-05 to= 1.4e-05\n"] ifinal] == 2e-5}]

# ---------------------------------------------------------------------------
# Noise, ac and wake-up folders
# ---------------------------------------------------------------------------
# A white density of 3 pA/rtHz over 1 kHz to 1 MHz integrates to 2.998 nA.
proc noise_folder {corner density total} {
    set rows ""
    for {set k 0} {$k <= 60} {incr k} {
        append rows [format " %.10e  %.10e \n" [expr {1e3 * pow(10, $k / 20.0)}] $density]
    }
    scratch noise/$corner/noise_density.dat $rows
    scratch noise/$corner/run.log "in_rms_na = $total\nout_rms_uv = 1\n"
}
foreach corner {tt slow fast} {
    noise_folder $corner 3e-12 2.998
}
set pattern [file join $scratch_folder noise %]
check "band of a white density"      [expr {abs([plot::band_rms {{1e3 3e-12} {1e6 3e-12}}] - 3e-12 * sqrt(999e3)) < 1e-15}]
set flicker [list {1e3 1e-9} [list 1e6 [expr {1e-9 / sqrt(1000)}]]]
check "band of a 1/f density"        [expr {abs([plot::band_rms $flicker] / sqrt(1e-15 * log(1000)) - 1) < 1e-9}]
set curves [plot::noise_data $pattern]
check "density in pA/rtHz"           [expr {abs([lindex [dict get [lindex $curves 0] points] 1] - 3.0) < 1e-9}]
check "total in the legend"          [expr {[dict get [lindex $curves 1] label] eq "slow, 3.00 nA rms"}]
noise_folder slow 6e-12 2.998
fails "density twice the total"      {plot::noise_data $pattern} "*slow/noise_density.dat integrates to 6 nA, the run gives in_rms_na = 2.998"
noise_folder slow 3e-12 2.998
fails "pattern without corner"       {plot::noise_data [file dirname $pattern]} "*has no % for the corner"
file delete [file join [file dirname $pattern] fast noise_density.dat]
fails "missing density"              {plot::noise_data $pattern} "cannot read *fast/noise_density.dat"

# ac: a flat response that halves above 1 MHz, so -6.02 dB there
proc ac_folder {corner} {
    set rows ""
    for {set k 0} {$k <= 40} {incr k} {
        set freq [expr {1e4 * pow(10, $k / 10.0)}]
        set gain [expr {$freq > 1e6 ? 4400.0 : 8800.0}]
        append rows [format " %.10e  %.10e  %.10e \n" $freq 0.0 $gain]
    }
    scratch acrun/spec/ac/$corner/ac_1u.dat $rows
}
foreach corner {tt slow fast} {
    ac_folder $corner
}
set acrun [file join $scratch_folder acrun]
set curves [plot::ac_data $acrun]
set points [dict get [lindex $curves 0] points]
check "gain 0 dB at 10 kHz"          [expr {[lindex $points 1] == 0.0}]
check "gain -6.02 dB above 1 MHz"    [expr {abs([lindex $points end] + 20 * log10(2)) < 1e-9}]
scratch acrun/spec/ac/slow/ac_1u.dat " 1e4 1 0\n 2e4 x 0\n"
fails "garbled ac table"             {plot::ac_data $acrun} "line 2 of *slow/ac_1u.dat holds 'x', not a number"

# wake-up: PD falls at 3 us, READY at 7.85 us
proc whole_folder {corner fall ready} {
    set rows ""
    for {set k 0} {$k <= 200} {incr k} {
        append rows [format " %.10e  %.10e \n" [expr {$k * 1e-7}] [expr {$k > 60 ? 2e-5 : 0.0}]]
    }
    scratch whole/spec/whole/$corner/whole_iout.dat $rows
    scratch whole/spec/whole/$corner/run.log "tpd                 =  $fall\ntrdy                =  $ready\n"
}
foreach corner {tt slow fast} {
    whole_folder $corner 3.00105e-06 7.851025e-06
}
set wholerun [file join $scratch_folder whole]
lassign [plot::wakeup_data $wholerun] curves markers
check "READY marked at 7.85 us"      [expr {[lsearch -exact -index 2 $markers READY] >= 0 && abs([lindex [lsearch -inline -index 2 $markers READY] 1] - 7.851025) < 1e-9}]
check "output in uA against us"      [expr {[lrange [dict get [lindex $curves 0] points] end-1 end] eq {20.0 20.0}}]
check "READY delay in the legend"    [expr {[dict get [lindex $curves 2] label] eq "fast, READY 4.85 us after PD"}]
whole_folder slow 7.851025e-06 3.00105e-06
fails "READY before PD falls"        {plot::wakeup_data $wholerun} "READY at * is not after PD falls at *"

# ---------------------------------------------------------------------------
# Bad charts
# ---------------------------------------------------------------------------
set png [file join $folder bad.png]
fails "no curves"                    {plot::chart $png {curves {}}} "chart has no curves"
fails "odd points"                   {plot::chart $png {curves {{label a points {1 2 3}}}}} "curve 'a' needs two x y pairs or more, has 3 values"
fails "garbled point"                {plot::chart $png {curves {{label a points {1 2 3 y}}}}} "curve 'a' holds '3 y', not a pair of numbers"
fails "zero on a log axis"           {plot::chart $png {xscale log xrange {1 10} curves {{label a points {0 1 5 2}}}}} "x value 0 cannot be placed on a log axis"
fails "empty range"                  {plot::chart $png {xrange {5 5} curves {{label a points {1 2 3 4}}}}} "bad range '5 5'"
fails "reversed range"               {plot::chart $png {yrange {10 0} curves {{label a points {1 2 3 4}}}}} "bad range '10 0'"
fails "unknown option"               {plot::chart $png {colour red curves {{label a points {1 2 3 4}}}}} "unknown chart option 'colour'"
fails "unknown colour"               {plot::chart $png {curves {{label a points {1 2 3 4} colour pink}}}} "unknown colour 'pink'"
fails "character without a glyph"    {plot::chart $png [list title "1 \u00b5A" curves {{label a points {1 2 3 4}}}]} "no glyph for *"
fails "footer too wide"              {plot::chart $png [list footer [string repeat x 120] curves {{label a points {1 2 3 4}}}]} "* is wider than the image"
fails "bad marker"                   {plot::chart $png {markers {{z 1 a}} curves {{label a points {1 2 3 4}}}}} "bad marker *"
fails "bad legend place"             {plot::chart $png {legend {middle} curves {{label a points {1 2 3 4}}}}} "bad legend place *"
check "no PNG after a failure"       [expr {![file exists $png]}]

finish
