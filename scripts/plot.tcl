# ---------------------------------------------------------------------------
# plot.tcl  line plots of sign-off runs as PNG files
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
source [file join [file dirname [file normalize [info script]]] acfigures.tcl]

namespace eval plot {
    variable width  0
    variable height 0
    variable pixels {}
    variable clip   {}
    variable dash_count 0

    # palette index, name and colour
    variable palette {
        0 white   {255 255 255}
        1 black   {0 0 0}
        2 grid    {222 222 222}
        3 grey    {110 110 110}
        4 blue    {30 90 180}
        5 red     {200 40 40}
        6 green   {30 140 60}
        7 orange  {225 125 0}
        8 purple  {120 60 160}
        9 teal    {0 135 135}
    }
    variable series {blue red green orange purple teal}

    # plot frame inside the image
    variable margin_left   72
    variable margin_right  24
    variable margin_top    32
    variable margin_bottom 64

    variable dash_pattern {7 4}
}

# ---------------------------------------------------------------------------
# Font, 5 x 8 cells, one byte a column, top row in bit 0
# ---------------------------------------------------------------------------
namespace eval plot {
    variable font
    array set font {
        " " {00 00 00 00 00}  "!" {00 00 5F 00 00}  "\"" {00 07 00 07 00} "#" {14 7F 14 7F 14}
        "$" {24 2A 7F 2A 12}  "%" {23 13 08 64 62}  "&" {36 49 56 20 50}  "'" {00 00 07 00 00}
        "(" {00 1C 22 41 00}  ")" {00 41 22 1C 00}  "*" {2A 1C 7F 1C 2A}  "+" {08 08 3E 08 08}
        "," {00 80 60 00 00}  "-" {08 08 08 08 08}  "." {00 60 60 00 00}  "/" {20 10 08 04 02}
        "0" {3E 51 49 45 3E}  "1" {00 42 7F 40 00}  "2" {62 51 49 49 46}  "3" {22 41 49 49 36}
        "4" {18 14 12 7F 10}  "5" {27 45 45 45 39}  "6" {3C 4A 49 49 30}  "7" {01 71 09 05 03}
        "8" {36 49 49 49 36}  "9" {06 49 49 29 1E}  ":" {00 36 36 00 00}  ";" {00 56 36 00 00}
        "<" {08 14 22 41 00}  "=" {14 14 14 14 14}  ">" {00 41 22 14 08}  "?" {02 01 51 09 06}
        "@" {32 49 79 41 3E}  "A" {7E 11 11 11 7E}  "B" {7F 49 49 49 36}  "C" {3E 41 41 41 22}
        "D" {7F 41 41 22 1C}  "E" {7F 49 49 49 41}  "F" {7F 09 09 09 01}  "G" {3E 41 49 49 7A}
        "H" {7F 08 08 08 7F}  "I" {00 41 7F 41 00}  "J" {20 40 41 3F 01}  "K" {7F 08 14 22 41}
        "L" {7F 40 40 40 40}  "M" {7F 02 0C 02 7F}  "N" {7F 04 08 10 7F}  "O" {3E 41 41 41 3E}
        "P" {7F 09 09 09 06}  "Q" {3E 41 51 21 5E}  "R" {7F 09 19 29 46}  "S" {46 49 49 49 31}
        "T" {01 01 7F 01 01}  "U" {3F 40 40 40 3F}  "V" {1F 20 40 20 1F}  "W" {3F 40 38 40 3F}
        "X" {63 14 08 14 63}  "Y" {07 08 70 08 07}  "Z" {61 51 49 45 43}  "\[" {00 7F 41 41 00}
        "\\" {02 04 08 10 20} "\]" {00 41 41 7F 00}  "^" {04 02 01 02 04}  "_" {40 40 40 40 40}
        "`" {00 01 02 04 00}  "a" {20 54 54 54 78}  "b" {7F 48 44 44 38}  "c" {38 44 44 44 20}
        "d" {38 44 44 48 7F}  "e" {38 54 54 54 18}  "f" {08 7E 09 01 02}  "g" {18 A4 A4 A4 7C}
        "h" {7F 08 04 04 78}  "i" {00 44 7D 40 00}  "j" {40 80 84 7D 00}  "k" {7F 10 28 44 00}
        "l" {00 41 7F 40 00}  "m" {7C 04 18 04 78}  "n" {7C 08 04 04 78}  "o" {38 44 44 44 38}
        "p" {FC 24 24 24 18}  "q" {18 24 24 24 FC}  "r" {7C 08 04 04 08}  "s" {48 54 54 54 20}
        "t" {04 3F 44 40 20}  "u" {3C 40 40 20 7C}  "v" {1C 20 40 20 1C}  "w" {3C 40 30 40 3C}
        "x" {44 28 10 28 44}  "y" {1C A0 A0 A0 7C}  "z" {44 64 54 4C 44}  "\{" {00 08 36 41 00}
        "|" {00 00 7F 00 00}  "\}" {00 41 36 08 00}  "~" {08 04 08 10 08}
    }
}

# ---------------------------------------------------------------------------
# Canvas
# ---------------------------------------------------------------------------
proc plot::new {columns rows} {
    variable width
    variable height
    variable pixels
    variable clip
    if {![string is integer -strict $columns] || ![string is integer -strict $rows]
            || $columns < 16 || $rows < 16 || $columns > 4096 || $rows > 4096} {
        error "bad image size $columns x $rows"
    }
    set width $columns
    set height $rows
    set pixels [lrepeat [expr {$columns * $rows}] 0]
    set clip {}
}

proc plot::colour {name} {
    variable palette
    foreach {index label rgb} $palette {
        if {$name eq $label || $name eq $index} {
            return $index
        }
    }
    error "unknown colour '$name'"
}

proc plot::set_pixel {x y index} {
    variable width
    variable height
    variable pixels
    variable clip
    if {$x < 0 || $y < 0 || $x >= $width || $y >= $height} {
        return
    }
    if {[llength $clip]} {
        lassign $clip cx0 cy0 cx1 cy1
        if {$x < $cx0 || $x > $cx1 || $y < $cy0 || $y > $cy1} {
            return
        }
    }
    lset pixels [expr {$y * $width + $x}] $index
}

proc plot::pixel {x y} {
    variable width
    variable height
    variable pixels
    if {$x < 0 || $y < 0 || $x >= $width || $y >= $height} {
        error "pixel $x,$y lies outside the image"
    }
    return [lindex $pixels [expr {$y * $width + $x}]]
}

proc plot::fill {x0 y0 x1 y1 index} {
    for {set y $y0} {$y <= $y1} {incr y} {
        for {set x $x0} {$x <= $x1} {incr x} {
            plot::set_pixel $x $y $index
        }
    }
}

proc plot::rectangle {x0 y0 x1 y1 index} {
    plot::line $x0 $y0 $x1 $y0 $index
    plot::line $x1 $y0 $x1 $y1 $index
    plot::line $x1 $y1 $x0 $y1 $index
    plot::line $x0 $y1 $x0 $y0 $index
}

# Bresenham line; thickness 2 sets a 2 x 2 block a step, and a dashed line
# keeps its phase from one segment to the next through dash_count
proc plot::line {x0 y0 x1 y1 index {thickness 1} {dashed 0}} {
    variable dash_count
    variable dash_pattern
    lassign $dash_pattern on off
    set dx [expr {abs($x1 - $x0)}]
    set dy [expr {-abs($y1 - $y0)}]
    set sx [expr {$x0 < $x1 ? 1 : -1}]
    set sy [expr {$y0 < $y1 ? 1 : -1}]
    set error [expr {$dx + $dy}]
    set x $x0
    set y $y0
    while 1 {
        if {!$dashed || ($dash_count % ($on + $off)) < $on} {
            plot::set_pixel $x $y $index
            if {$thickness > 1} {
                plot::set_pixel [expr {$x + 1}] $y $index
                plot::set_pixel $x [expr {$y + 1}] $index
                plot::set_pixel [expr {$x + 1}] [expr {$y + 1}] $index
            }
        }
        incr dash_count
        if {$x == $x1 && $y == $y1} {
            break
        }
        set twice [expr {2 * $error}]
        if {$twice >= $dy} {
            incr error $dy
            incr x $sx
        }
        if {$twice <= $dx} {
            incr error $dx
            incr y $sy
        }
    }
}

# Liang-Barsky clip of a segment to a rectangle, empty when outside
proc plot::clip_segment {x0 y0 x1 y1 left top right bottom} {
    set low 0.0
    set high 1.0
    set dx [expr {$x1 - $x0}]
    set dy [expr {$y1 - $y0}]
    foreach {p q} [list [expr {-$dx}] [expr {$x0 - $left}] $dx [expr {$right - $x0}] \
                        [expr {-$dy}] [expr {$y0 - $top}] $dy [expr {$bottom - $y0}]] {
        if {$p == 0} {
            if {$q < 0} {
                return {}
            }
            continue
        }
        set r [expr {double($q) / $p}]
        if {$p < 0} {
            if {$r > $high} { return {} }
            if {$r > $low} { set low $r }
        } else {
            if {$r < $low} { return {} }
            if {$r < $high} { set high $r }
        }
    }
    return [list [expr {$x0 + $low * $dx}] [expr {$y0 + $low * $dy}] \
                 [expr {$x0 + $high * $dx}] [expr {$y0 + $high * $dy}]]
}

# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------
proc plot::text_width {text} {
    set length [string length $text]
    return [expr {$length ? 6 * $length - 1 : 0}]
}

# Text with its top left corner at x, y; "up" runs it bottom to top from
# its bottom left corner at x, y
proc plot::text {x y text index {direction right}} {
    variable font
    foreach char [split $text ""] {
        if {![info exists font($char)]} {
            error "no glyph for '$char' in '$text'"
        }
        set column 0
        foreach byte $font($char) {
            set bits [scan $byte %x]
            for {set row 0} {$row < 8} {incr row} {
                if {$bits & (1 << $row)} {
                    if {$direction eq "up"} {
                        plot::set_pixel [expr {$x + $row}] [expr {$y - $column}] $index
                    } else {
                        plot::set_pixel [expr {$x + $column}] [expr {$y + $row}] $index
                    }
                }
            }
            incr column
        }
        if {$direction eq "up"} {
            set y [expr {$y - 6}]
        } else {
            set x [expr {$x + 6}]
        }
    }
}

# ---------------------------------------------------------------------------
# Axes
# ---------------------------------------------------------------------------
proc plot::check_range {scale range} {
    if {$scale ni {lin log}} {
        error "bad scale '$scale', expected lin or log"
    }
    if {[llength $range] != 2} {
        error "bad range '$range'"
    }
    lassign $range low high
    if {![string is double -strict $low] || ![string is double -strict $high] || $low >= $high} {
        error "bad range '$range'"
    }
    if {$scale eq "log" && $low <= 0} {
        error "log axis cannot start at $low"
    }
}

# pixel of value on an axis from pixel p0 (at low) to p1 (at high)
proc plot::position {scale range p0 p1 value} {
    lassign $range low high
    if {$scale eq "log"} {
        if {$value <= 0} {
            error "value $value cannot be placed on a log axis"
        }
        set fraction [expr {(log10($value) - log10($low)) / (log10($high) - log10($low))}]
    } else {
        set fraction [expr {double($value - $low) / ($high - $low)}]
    }
    return [expr {$p0 + $fraction * ($p1 - $p0)}]
}

proc plot::nice_step {span} {
    set raw [expr {$span / 8.0}]
    set decade [expr {pow(10, floor(log10($raw)))}]
    foreach factor {1 2 5 10} {
        if {$factor * $decade >= $raw * 0.999} {
            return [expr {$factor * $decade}]
        }
    }
}

# lowest and highest of values, widened to whole steps or decades
proc plot::auto_range {scale values} {
    if {![llength $values]} {
        error "no values to scale an axis"
    }
    set low [lindex $values 0]
    set high $low
    foreach value $values {
        if {$value < $low} { set low $value }
        if {$value > $high} { set high $value }
    }
    if {$scale eq "log"} {
        if {$low <= 0} {
            error "value $low cannot be placed on a log axis"
        }
        set low [expr {pow(10, floor(log10($low) + 1e-9))}]
        set high [expr {pow(10, ceil(log10($high) - 1e-9))}]
        if {$high <= $low} {
            set high [expr {$low * 10}]
        }
        return [list $low $high]
    }
    if {$high == $low} {
        set pad [expr {$low == 0 ? 1.0 : abs($low) * 0.1}]
        set low [expr {$low - $pad}]
        set high [expr {$high + $pad}]
    }
    set step [plot::nice_step [expr {$high - $low}]]
    return [list [expr {$step * floor($low / $step + 1e-9)}] [expr {$step * ceil($high / $step - 1e-9)}]]
}

# {majors minors}, each a list of {value label}; minors carry empty labels
# unless the axis spans two decades or less
proc plot::ticks {scale range} {
    plot::check_range $scale $range
    lassign $range low high
    set majors {}
    set minors {}
    if {$scale eq "lin"} {
        set step [plot::nice_step [expr {$high - $low}]]
        set digits [expr {$step >= 1 ? 0 : int(-floor(log10($step) + 1e-9))}]
        for {set k [expr {int(ceil($low / $step - 1e-9))}]} {$k * $step <= $high * (1 + 1e-12) + 1e-12 * $step} {incr k} {
            set value [expr {$k * $step}]
            set label [format %.${digits}f $value]
            if {[regexp {^-0\.?0*$} $label]} {
                set label [string range $label 1 end]
            }
            lappend majors [list $value $label]
        }
        return [list $majors $minors]
    }
    set first [expr {int(floor(log10($low) + 1e-9))}]
    set last [expr {int(ceil(log10($high) - 1e-9))}]
    set label_minors [expr {log10($high / $low) <= 2.0 + 1e-9}]
    for {set exponent $first} {$exponent <= $last} {incr exponent} {
        set decade [expr {pow(10, $exponent)}]
        foreach factor {1 2 3 4 5 6 7 8 9} {
            set value [expr {$factor * $decade}]
            if {$value < $low * (1 - 1e-9) || $value > $high * (1 + 1e-9)} {
                continue
            }
            if {$factor == 1} {
                lappend majors [list $value [plot::si $value]]
            } elseif {$label_minors && $factor in {2 5}} {
                lappend minors [list $value [plot::si $value]]
            } else {
                lappend minors [list $value ""]
            }
        }
    }
    return [list $majors $minors]
}

# value with an SI prefix: 1e-07 is 100n, 3e+07 is 30M
proc plot::si {value} {
    if {$value == 0} {
        return 0
    }
    set exponent [expr {int(floor(log10(abs($value)) + 1e-9))}]
    set group [expr {3 * int(floor($exponent / 3.0))}]
    set prefixes {-15 f -12 p -9 n -6 u -3 m 0 {} 3 k 6 M 9 G}
    if {![dict exists $prefixes $group]} {
        return [format %g $value]
    }
    set mantissa [format %.3g [expr {$value / pow(10, $group)}]]
    return "$mantissa[dict get $prefixes $group]"
}

# ---------------------------------------------------------------------------
# Chart
# ---------------------------------------------------------------------------
# A curve is a dictionary with label and points (x y x y ...), and colour
# and dashed if wanted. A marker is {x|y value label}: a dashed grey line
# across the frame, labelled; markers of one label on one pixel are drawn once.
proc plot::chart {path options} {
    variable series
    variable margin_left
    variable margin_right
    variable margin_top
    variable margin_bottom
    variable clip
    variable dash_count

    set defaults {width 640 height 400 title "" xlabel "" ylabel "" xscale lin yscale lin
                  xrange {} yrange {} curves {} markers {} legend {top right} footer ""}
    foreach key [dict keys $options] {
        if {![dict exists $defaults $key]} {
            error "unknown chart option '$key'"
        }
    }
    set options [dict merge $defaults $options]
    dict with options {}

    # curves and ranges
    if {![llength $curves]} {
        error "chart has no curves"
    }
    set xs {}
    set ys {}
    set index 0
    set drawn {}
    foreach curve $curves {
        if {![dict exists $curve points] || ![dict exists $curve label]} {
            error "curve [expr {$index + 1}] needs a label and points"
        }
        set points [dict get $curve points]
        set label [dict get $curve label]
        if {[llength $points] < 4 || [llength $points] % 2} {
            error "curve '$label' needs two x y pairs or more, has [llength $points] values"
        }
        foreach {x y} $points {
            if {![string is double -strict $x] || ![string is double -strict $y]} {
                error "curve '$label' holds '$x $y', not a pair of numbers"
            }
            lappend xs $x
            lappend ys $y
        }
        set colour [plot::colour [expr {[dict exists $curve colour] ? [dict get $curve colour] \
            : [lindex $series [expr {$index % [llength $series]}]]}]]
        set dashed [expr {[dict exists $curve dashed] && [dict get $curve dashed]}]
        lappend drawn [list $label $points $colour $dashed]
        incr index
    }
    if {![llength $xrange]} {
        set xrange [plot::auto_range $xscale $xs]
    }
    if {![llength $yrange]} {
        set yrange [plot::auto_range $yscale $ys]
    }
    plot::check_range $xscale $xrange
    plot::check_range $yscale $yrange
    foreach x $xs {
        if {$xscale eq "log" && $x <= 0} {
            error "x value $x cannot be placed on a log axis"
        }
    }
    foreach y $ys {
        if {$yscale eq "log" && $y <= 0} {
            error "y value $y cannot be placed on a log axis"
        }
    }

    plot::new $width $height
    set left $margin_left
    set top $margin_top
    set right [expr {$width - $margin_right}]
    set bottom [expr {$height - $margin_bottom}]
    foreach text [list $title $xlabel $footer] {
        if {[plot::text_width $text] > $width - 8} {
            error "'$text' is wider than the image"
        }
    }
    if {[plot::text_width $ylabel] > $bottom - $top} {
        error "'$ylabel' is longer than the y axis"
    }

    # grid and ticks
    lassign [plot::ticks $xscale $xrange] xmajors xminors
    lassign [plot::ticks $yscale $yrange] ymajors yminors
    set grid [plot::colour grid]
    set ink [plot::colour black]
    foreach tick [concat $xminors $xmajors] {
        set px [expr {round([plot::position $xscale $xrange $left $right [lindex $tick 0]])}]
        plot::line $px $top $px $bottom $grid
    }
    foreach tick [concat $yminors $ymajors] {
        set py [expr {round([plot::position $yscale $yrange $bottom $top [lindex $tick 0]])}]
        plot::line $left $py $right $py $grid
    }
    foreach tick [concat $xminors $xmajors] {
        lassign $tick value label
        set px [expr {round([plot::position $xscale $xrange $left $right $value])}]
        set length [expr {$tick in $xmajors ? 5 : 3}]
        plot::line $px $bottom $px [expr {$bottom + $length}] $ink
        if {$label ne ""} {
            plot::text [expr {$px - [plot::text_width $label] / 2}] [expr {$bottom + 8}] $label $ink
        }
    }
    foreach tick [concat $yminors $ymajors] {
        lassign $tick value label
        set py [expr {round([plot::position $yscale $yrange $bottom $top $value])}]
        set length [expr {$tick in $ymajors ? 5 : 3}]
        plot::line [expr {$left - $length}] $py $left $py $ink
        if {$label ne ""} {
            plot::text [expr {$left - 8 - [plot::text_width $label]}] [expr {$py - 3}] $label $ink
        }
    }
    plot::rectangle $left $top $right $bottom $ink

    # markers
    set clip [list [expr {$left + 1}] [expr {$top + 1}] [expr {$right - 1}] [expr {$bottom - 1}]]
    set grey [plot::colour grey]
    set placed {}
    foreach marker $markers {
        if {[llength $marker] != 3 || [lindex $marker 0] ni {x y}
                || ![string is double -strict [lindex $marker 1]]} {
            error "bad marker '$marker', expected x or y, a value and a label"
        }
        lassign $marker axis value label
        if {$axis eq "x"} {
            set px [expr {round([plot::position $xscale $xrange $left $right $value])}]
            if {"$label $px x" in $placed || $px <= $left || $px >= $right} {
                continue
            }
            lappend placed "$label $px x"
            set dash_count 0
            plot::line $px $top $px $bottom $grey 1 1
            plot::text [expr {$px + 3}] [expr {$top + 3}] $label $grey
        } else {
            set py [expr {round([plot::position $yscale $yrange $bottom $top $value])}]
            if {"$label $py y" in $placed || $py <= $top || $py >= $bottom} {
                continue
            }
            lappend placed "$label $py y"
            set dash_count 0
            plot::line $left $py $right $py $grey 1 1
            plot::text [expr {$right - 3 - [plot::text_width $label]}] [expr {$py - 10}] $label $grey
        }
    }

    # curves
    foreach item $drawn {
        lassign $item label points colour dashed
        set dash_count 0
        set previous {}
        foreach {x y} $points {
            set here [list [plot::position $xscale $xrange $left $right $x] \
                           [plot::position $yscale $yrange $bottom $top $y]]
            if {[llength $previous]} {
                set segment [plot::clip_segment {*}$previous {*}$here $left $top $right $bottom]
                if {[llength $segment]} {
                    lassign $segment x0 y0 x1 y1
                    plot::line [expr {round($x0)}] [expr {round($y0)}] \
                               [expr {round($x1)}] [expr {round($y1)}] $colour 2 $dashed
                }
            }
            set previous $here
        }
    }
    set clip {}

    # legend
    set longest 0
    foreach item $drawn {
        set size [plot::text_width [lindex $item 0]]
        if {$size > $longest} { set longest $size }
    }
    set box_width [expr {$longest + 40}]
    set box_height [expr {12 * [llength $drawn] + 8}]
    if {[llength $legend] != 2 || [lindex $legend 0] ni {top bottom} || [lindex $legend 1] ni {left right}} {
        error "bad legend place '$legend', expected top or bottom, then left or right"
    }
    if {$box_width > $right - $left - 16 || $box_height > $bottom - $top - 16} {
        error "legend does not fit in the frame"
    }
    set bx [expr {[lindex $legend 1] eq "left" ? $left + 8 : $right - 8 - $box_width}]
    set by [expr {[lindex $legend 0] eq "top" ? $top + 8 : $bottom - 8 - $box_height}]
    plot::fill $bx $by [expr {$bx + $box_width}] [expr {$by + $box_height}] [plot::colour white]
    plot::rectangle $bx $by [expr {$bx + $box_width}] [expr {$by + $box_height}] $ink
    set row [expr {$by + 5}]
    foreach item $drawn {
        lassign $item label points colour dashed
        set dash_count 0
        plot::line [expr {$bx + 6}] [expr {$row + 3}] [expr {$bx + 28}] [expr {$row + 3}] $colour 2 $dashed
        plot::text [expr {$bx + 34}] $row $label $ink
        incr row 12
    }

    # titles and footer
    plot::text [expr {($width - [plot::text_width $title]) / 2}] 10 $title $ink
    plot::text [expr {($width - [plot::text_width $title]) / 2 + 1}] 10 $title $ink
    plot::text [expr {($left + $right - [plot::text_width $xlabel]) / 2}] [expr {$bottom + 24}] $xlabel $ink
    plot::text 8 [expr {($top + $bottom + [plot::text_width $ylabel]) / 2}] $ylabel $ink up
    plot::text 4 [expr {$height - 12}] $footer $grey

    plot::write_png $path
    return [list $left $top $right $bottom]
}

# ---------------------------------------------------------------------------
# PNG, 8-bit palette
# ---------------------------------------------------------------------------
proc plot::chunk {type data} {
    return [binary format I [string length $data]]$type$data[binary format I [zlib crc32 $type$data]]
}

proc plot::png {} {
    variable width
    variable height
    variable pixels
    variable palette
    set raw ""
    for {set y 0} {$y < $height} {incr y} {
        set start [expr {$y * $width}]
        append raw \x00 [binary format c* [lrange $pixels $start [expr {$start + $width - 1}]]]
    }
    set colours ""
    foreach {index label rgb} $palette {
        append colours [binary format c3 $rgb]
    }
    return "\x89PNG\r\n\x1a\n[plot::chunk IHDR [binary format IIccccc $width $height 8 3 0 0 0]][plot::chunk PLTE $colours][plot::chunk IDAT [zlib compress $raw 9]][plot::chunk IEND {}]"
}

proc plot::write_png {path} {
    set bytes [plot::png]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
}

# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------
namespace eval plot {
    variable corners {tt blue slow red fast green}

    # Input currents of the dc bench's transfer_err_pct lines, in order. The
    # bench prints no current, so this list must follow benches/dc.sp.
    variable dc_currents {200e-9 500e-9 1e-6 3e-6 10e-6 20e-6 30e-6 50e-6}
}

proc plot::read_text {path} {
    if {![file readable $path] || [file isdirectory $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# every value of "name = value" lines in a run log, in order
proc plot::log_values {path name} {
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "bad figure name '$name'"
    }
    set values {}
    set lineno 0
    foreach line [split [plot::read_text $path] \n] {
        incr lineno
        if {[regexp "^\\s*$name\\s*=\\s*(\\S*)" $line -> value]} {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "line $lineno of $path gives $name as '$value', not a number"
            }
            lappend values $value
        }
    }
    if {![llength $values]} {
        error "$path gives no $name"
    }
    return $values
}

proc plot::log_value {path name} {
    set values [plot::log_values $path $name]
    if {[llength $values] != 1} {
        error "$path gives $name [llength $values] times"
    }
    return [lindex $values 0]
}

# largest value at each point of equally long lists
proc plot::worst_by_point {lists} {
    if {![llength $lists]} {
        error "no lists to take the worst of"
    }
    set worst [lindex $lists 0]
    foreach list $lists {
        if {[llength $list] != [llength $worst]} {
            error "lists of [llength $worst] and [llength $list] values"
        }
        set merged {}
        foreach a $worst b $list {
            lappend merged [expr {$b > $a ? $b : $a}]
        }
        set worst $merged
    }
    return $worst
}

proc plot::interleave {xs ys} {
    set points {}
    foreach x $xs y $ys {
        lappend points $x $y
    }
    return $points
}

proc plot::corner_folder {folder corner} {
    set path [file join $folder $corner]
    if {![file isdirectory $path]} {
        error "no run folder $path"
    }
    return $path
}

# root of the summed square of a density over its band, each interval
# taken as a power law
proc plot::band_rms {rows} {
    set sum 0.0
    set previous {}
    foreach row $rows {
        lassign $row freq density
        if {$freq <= 0 || $density <= 0} {
            error "density $density at $freq Hz cannot be integrated"
        }
        if {[llength $previous]} {
            lassign $previous fa da
            if {$freq <= $fa} {
                error "density does not rise in frequency at $freq Hz"
            }
            set pa [expr {$da * $da}]
            set slope [expr {log(($density * $density) / $pa) / log($freq / $fa)}]
            if {abs($slope + 1) < 1e-9} {
                set sum [expr {$sum + $pa * $fa * log($freq / $fa)}]
            } else {
                set sum [expr {$sum + $pa * $fa / ($slope + 1) * (pow($freq / $fa, $slope + 1) - 1)}]
            }
        }
        set previous [list $freq $density]
    }
    if {![llength $previous]} {
        error "no density rows"
    }
    return [expr {sqrt($sum)}]
}

# closed-loop response at 1 uA, in dB against its lowest frequency
proc plot::ac_data {run} {
    variable corners
    set curves {}
    foreach {corner colour} $corners {
        set path [file join [plot::corner_folder [file join $run spec ac] $corner] ac_1u.dat]
        set rows [acfigures::read_table $path]
        set reference [acfigures::reference $rows]
        set points {}
        foreach row $rows {
            lassign $row freq re im
            lappend points $freq [expr {20 * log10(hypot($re, $im) / $reference)}]
        }
        set cutoff [expr {[acfigures::cutoff $rows] / 1e6}]
        lappend curves [dict create label [format "%s, fc %.3f MHz" $corner $cutoff] \
            points $points colour $colour]
    }
    return $curves
}

# transfer error against input current, worst of the nominal run and its
# mismatch samples (solid) and the nominal run alone (dashed)
proc plot::dc_data {run} {
    variable corners
    variable dc_currents
    set curves {}
    set folder [file join $run spec dc]
    foreach {corner colour} $corners {
        set nominal [plot::dc_errors [file join [plot::corner_folder $folder $corner] run.log]]
        set runs [list $nominal]
        set samples [glob -nocomplain -type d -directory $folder ${corner}_sample_*]
        if {![llength $samples]} {
            error "no mismatch samples of $corner in $folder"
        }
        foreach sample [lsort -dictionary $samples] {
            lappend runs [plot::dc_errors [file join $sample run.log]]
        }
        lappend curves [dict create label "$corner, worst of nominal and [llength $samples] samples" \
            points [plot::interleave $dc_currents [plot::worst_by_point $runs]] colour $colour]
        lappend curves [dict create label "$corner, nominal" \
            points [plot::interleave $dc_currents $nominal] colour $colour dashed 1]
    }
    return $curves
}

proc plot::dc_errors {path} {
    variable dc_currents
    set values [plot::log_values $path transfer_err_pct]
    if {[llength $values] != [llength $dc_currents]} {
        error "$path gives transfer_err_pct [llength $values] times, expected [llength $dc_currents]"
    }
    return $values
}

# Input-referred density at 1 uA; the pattern names each corner's folder
# with % for the corner. The density must integrate to the deck's own
# in_rms_na within 10 %, because ngspice sums the sources' integrals and
# differs from the integral of the summed density by a few percent.
proc plot::noise_data {pattern} {
    variable corners
    if {[string first % $pattern] < 0} {
        error "noise folder pattern '$pattern' has no % for the corner"
    }
    set curves {}
    foreach {corner colour} $corners {
        set folder [string map [list % $corner] $pattern]
        set path [file join $folder noise_density.dat]
        set rows [wrdata::columns $path {0 1} 10]
        set total [plot::log_value [file join $folder run.log] in_rms_na]
        set band [expr {[plot::band_rms $rows] * 1e9}]
        if {abs($band / $total - 1) > 0.1} {
            error [format "%s integrates to %.3g nA, the run gives in_rms_na = %s" $path $band $total]
        }
        set points {}
        foreach row $rows {
            lassign $row freq density
            lappend points $freq [expr {$density * 1e12}]
        }
        lappend curves [dict create label [format "%s, %.2f nA rms" $corner $total] \
            points $points colour $colour]
    }
    return $curves
}

# V(OUT) / RL through wake-up at 10 uA, with PD falling and READY marked,
# as {curves markers}
proc plot::wakeup_data {run} {
    variable corners
    set curves {}
    set markers {}
    foreach {corner colour} $corners {
        set folder [plot::corner_folder [file join $run spec whole] $corner]
        set rows [wrdata::columns [file join $folder whole_iout.dat] {0 1} 100]
        set fall [plot::log_value [file join $folder run.log] tpd]
        set ready [plot::log_value [file join $folder run.log] trdy]
        if {$ready <= $fall} {
            error "READY at $ready s is not after PD falls at $fall s in $folder"
        }
        set points {}
        foreach row $rows {
            lassign $row time current
            lappend points [expr {$time * 1e6}] [expr {$current * 1e6}]
        }
        lappend curves [dict create label [format "%s, READY %.2f us after PD" $corner \
            [expr {($ready - $fall) * 1e6}]] points $points colour $colour]
        lappend markers [list x [expr {$fall * 1e6}] "PD falls"] [list x [expr {$ready * 1e6}] READY]
    }
    return [list $curves $markers]
}

# ---------------------------------------------------------------------------
# Charts of the datasheet
# ---------------------------------------------------------------------------
proc plot::ac_chart {run out name} {
    plot::chart $out [dict create \
        title "Closed-loop response at 1 uA input" \
        xlabel "Frequency (Hz)" ylabel "Gain against 10 kHz (dB)" \
        xscale log xrange {1e4 3e7} yrange {-60 10} \
        curves [plot::ac_data $run] markers {{y -3 "-3 dB"}} legend {bottom left} \
        footer "$name, ac bench, whole circuit, extracted core"]
}

proc plot::dc_chart {run out name} {
    plot::chart $out [dict create \
        title "DC transfer error against input current" \
        xlabel "Input current (A)" ylabel "Transfer error (% of reading)" \
        xscale log xrange {1e-7 1e-4} yrange {0 20} \
        curves [plot::dc_data $run] markers {{y 15 "limit 15 %"}} legend {top left} \
        footer "$name, dc bench, whole circuit, extracted core"]
}

proc plot::noise_chart {pattern out name} {
    plot::chart $out [dict create \
        title "Input-referred noise density at 1 uA input" \
        xlabel "Frequency (Hz)" ylabel "Noise density (pA/rtHz)" \
        xscale log yscale log xrange {1e3 1e6} yrange {1 20} \
        curves [plot::noise_data $pattern] legend {top right} \
        footer "$name, noise bench, whole circuit, extracted core"]
}

proc plot::wakeup_chart {run out name} {
    lassign [plot::wakeup_data $run] curves markers
    plot::chart $out [dict create \
        title "Wake-up at 10 uA input" \
        xlabel "Time (us)" ylabel "V(OUT) / RL (uA)" \
        xrange {0 26} yrange {0 35} \
        curves $curves markers $markers legend {bottom right} \
        footer "$name, whole bench, whole circuit, extracted core"]
}

if {[info exists argv0] && [file tail $argv0] eq "plot.tcl"} {
    if {[llength $argv] != 4 || [lindex $argv 0] ni {ac dc noise wakeup}} {
        puts stderr "usage: plot.tcl ac|dc|wakeup RUN OUT NAME, or plot.tcl noise PATTERN OUT NAME"
        exit 1
    }
    lassign $argv kind source out name

    # A failed chart leaves an earlier picture of that name as it was.
    if {[catch {plot::${kind}_chart $source $out.part $name} message]} {
        puts stderr "plot: $message"
        file delete $out.part
        exit 1
    }
    file rename -force $out.part $out
    puts "$out [file size $out] bytes"
}
