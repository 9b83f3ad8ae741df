# ---------------------------------------------------------------------------
# te_common.tcl  drawing helpers shared by the translinear element layouts
# ---------------------------------------------------------------------------
# Sourced by layout/shelt_te_int.tcl and layout/shelt_te.tcl inside Magic,
# started from the project's root with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc SCRIPT
# Everything is in microns. Magic's files and the GDS go to build/layout/.

crashbackups stop
drc off
units microns
# Reading a KLayout PCell's GDS refines Magic's internal grid fivefold, and
# the contact cuts of the cells written before and after it then differ by
# 5 nm (V1.c). Every layout script works on the fine grid from the start.
scalegrid 1 5

# Run a layout script's body; any error stops Magic with exit status 1, so
# that a build that calls the script fails, and a finished body exits 0.
proc te_run {body} {
    if {[catch {uplevel #0 $body} problem]} {
        puts stderr "layout: $problem"
        exit 1
    }
    exit 0
}

set te_root [pwd]
set te_build [file join $te_root build layout]
file mkdir $te_build
cd $te_build

# Open a new, empty top cell.
proc te_begin {name} {
    global te_top te_port
    set te_top $name
    set te_port 0
    foreach stale [glob -nocomplain ${name}.mag] { file delete $stale }
    cellname create $name
    load $name
}

# Paint one rectangle.
proc rect {layer x0 y0 x1 y1} {
    if {[tech layers $layer] eq ""} { error "no layer $layer in the technology" }
    if {$x1 <= $x0 || $y1 <= $y0} { error "empty $layer rectangle $x0 $y0 $x1 $y1" }
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# Paint a rectangular ring: outer box, and a band of width w inside it.
proc ring {layer x0 y0 x1 y1 w} {
    rect $layer $x0 $y0 $x1 [expr {$y0 + $w}]
    rect $layer $x0 [expr {$y1 - $w}] $x1 $y1
    rect $layer $x0 $y0 [expr {$x0 + $w}] $y1
    rect $layer [expr {$x1 - $w}] $y0 $x1 $y1
}

# Place one of the kit's device generators with its origin at (ox, oy).
# Returns the local bounding box of the generated cell.
proc device {gen name ox oy args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$args
    set local [place_at $name $ox $oy]
    puts "DEVICE $name $gen origin ($ox, $oy) local bbox $local"
    return $local
}

# Move an instance so that its cell's origin lies at (ox, oy); returns the
# cell's bounding box in its own coordinates.
proc place_at {name ox oy} {
    global te_top
    set def [instance list celldef $name]
    load $def
    select top cell
    set local [box values]
    load $te_top
    select cell $name
    move to [expr {$ox + [lindex $local 0]}] [expr {$oy + [lindex $local 1]}]
    select clear
    return $local
}

# Label a port on a metal rectangle of the top cell, in the order of the
# schematic's ports.
proc pin {name layer x0 y0 x1 y1} {
    global te_port
    rect $layer $x0 $y0 $x1 $y1
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make [incr te_port]
}

# Write the cell and its GDS, check in Magic, and report the cell's size.
proc te_end {} {
    global te_top
    load $te_top
    select top cell
    set b [box values]
    set w [expr {[lindex $b 2] - [lindex $b 0]}]
    set h [expr {[lindex $b 3] - [lindex $b 1]}]
    # The GDS is written before Magic's own check, which leaves the output
    # style at its DRC style (no pSD over an rppd, for one).
    writeall force
    cif ostyle gdsii
    file delete -force ${te_top}.gds
    gds write ${te_top}.gds
    if {![file exists ${te_top}.gds]} { error "Magic wrote no ${te_top}.gds" }
    puts "WROTE [file join [pwd] ${te_top}.gds]"
    drc on
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    drc off
    puts [format "CELL %s %.2f x %.2f um = %.1f um2, Magic DRC (full) errors %s" \
              $te_top $w $h [expr {$w * $h}] $count]
    foreach {why boxes} [drc listall why] {
        puts "MAGIC_DRC [llength $boxes] x $why"
    }
}

# A tap: contact area (psc or nsc) inside its diffusion (psd or nsd) by
# 0.07 (Cnt.c) and under Metal1 by 0.06 at its ends (M1.c1).
proc tap {contact x0 y0 x1 y1} {
    set diff [dict get {psc psd nsc nsd} $contact]
    rect $diff [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    rect $contact $x0 $y0 $x1 $y1
    rect m1 [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
}

# A ring of taps: outer box, band of width w.
proc tapring {contact x0 y0 x1 y1 w} {
    set diff [dict get {psc psd nsc nsd} $contact]
    ring $diff [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$w + 0.14}]
    ring $contact $x0 $y0 $x1 $y1 $w
    ring m1 $x0 $y0 $x1 $y1 $w
}

# ---------------------------------------------------------------------------
# Rows and a channel of Metal3 buses
# ---------------------------------------------------------------------------
# A MOS is drawn in one row with its left edge at x0 and its diffusion top at
# ytop. Its drain columns carry Metal2 (viadrn), its gates are joined by the
# generator's Metal2 strip above the fingers, and its source columns are
# carried down in Metal1 to a strap under the row. Drain, gate and source
# then leave to the right in Metal2 and drop onto the Metal3 bus of their net
# (te_bus) with a Via2. The bulk tap lies under the source strap: merged with
# it where the bulk is the source, else taken to the bulk's bus on its own.
# Returns {left bottom right top} of the row's diffusion and taps.
set te_bus [dict create]
set te_via [dict create]

proc bus_at {net x} {
    global te_bus
    dict set te_bus $net $x
}

# A Via2 onto the bus of net at height y0..y1, and the Metal2 that reaches it
# from x.
proc to_bus {net x y0 y1} {
    global te_bus te_via
    set bx [dict get $te_bus $net]
    rect m2 $x $y0 [expr {$bx + 0.6}] $y1
    rect via2 [expr {$bx + 0.1}] $y0 [expr {$bx + 0.5}] $y1
    dict lappend te_via $net $y0 $y1
}

# Draw every bus from its lowest to its highest via.
proc draw_buses {} {
    global te_bus te_via
    dict for {net ys} $te_via {
        set bx [dict get $te_bus $net]
        set lo [tcl::mathfunc::min {*}$ys]
        set hi [tcl::mathfunc::max {*}$ys]
        rect m3 $bx [expr {$lo - 0.1}] [expr {$bx + 0.6}] [expr {$hi + 0.1}]
    }
}

# The span of a bus, for its label.
proc bus_span {net} {
    global te_bus te_via
    set ys [dict get $te_via $net]
    return [list [dict get $te_bus $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

proc mos {gen name x0 ytop w l nf d g s b {bulk merge}} {
    set p [expr {$l + 0.38}]
    set hw [expr {$nf * $p / 2.0 + 0.15}]
    set ox [expr {$x0 + $hw}]
    set dt [expr {$w / 2.0 - 0.095}]
    set oy [expr {$ytop - $dt}]
    set db [expr {$oy - $w / 2.0 - 0.095}]
    set dt $ytop
    # drain Metal2 on the lower 70 % of each drain column, clear of the gate
    # strip's ears above the fingers (M2.b)
    set narrow [expr {$w < 1}]
    if {$narrow && $nf != 1} { error "$name: a finger under 1 um is drawn alone" }
    device $gen $name $ox $oy w $w l $l nf $nf guard 0 topc 1 botc 0 conn_gates 1 \
        viasrc 0 viadrn [expr {$narrow ? 0 : "+70"}] viagate 100
    set xr [expr {$ox + $hw + 0.6}]
    # drain strap across the drain columns; a finger under 1 um leaves no
    # room for a via between its gate strip and its source, so its drain
    # reaches the strap through Metal1 and a Via1 left of the device
    set mid [expr {$oy - 0.095}]
    if {$narrow} {
        set xdc [expr {$ox - $p / 2.0}]
        rect m1 [expr {$xdc - 0.9}] [expr {$mid - 0.25}] [expr {$xdc + 0.1}] [expr {$mid + 0.1}]
        rect via1 [expr {$xdc - 0.85}] [expr {$mid - 0.25}] [expr {$xdc - 0.45}] [expr {$mid + 0.1}]
        to_bus $d [expr {$xdc - 0.9}] [expr {$mid - 0.25}] [expr {$mid + 0.1}]
    } else {
        to_bus $d [expr {$ox - $nf * $p / 2.0 - 0.1}] [expr {$mid - 0.3}] [expr {$mid + 0.1}]
    }
    # gate strip out to the right
    to_bus $g [expr {$ox + ($nf - 1) * $p / 2.0}] [expr {$dt + 0.12}] [expr {$dt + 0.32}]
    # source columns down to a Metal1 strap under the row
    set sx0 {}
    for {set k 1} {$k <= $nf} {incr k 2} {
        set x [expr {$ox + ($k - $nf / 2.0) * $p}]
        if {$sx0 eq {}} { set sx0 [expr {$x - 0.13}] }
        rect m1 [expr {$x - 0.13}] [expr {$db - 0.6}] [expr {$x + 0.13}] [expr {$db + 0.2}]
    }
    rect m1 $sx0 [expr {$db - 0.6}] [expr {$xr + 0.1}] [expr {$db - 0.3}]
    rect via1 [expr {$xr - 0.3}] [expr {$db - 0.65}] [expr {$xr + 0.1}] [expr {$db - 0.25}]
    to_bus $s [expr {$xr - 0.3}] [expr {$db - 0.6}] [expr {$db - 0.3}]
    # bulk tap under the source strap
    set contact [expr {[string match *pmos $gen] ? "nsc" : "psc"}]
    set tx0 [expr {$ox - $hw + 0.1}]
    tap $contact $tx0 [expr {$db - 1.2}] [expr {$xr - 0.6}] [expr {$db - 0.9}]
    if {$bulk eq "merge"} {
        if {$b ne $s} { error "$name: a merged tap needs bulk = source" }
        rect m1 $tx0 [expr {$db - 1.26}] [expr {$xr + 0.1}] [expr {$db - 0.3}]
    } else {
        rect m1 $tx0 [expr {$db - 1.26}] [expr {$xr + 0.1}] [expr {$db - 0.84}]
        rect via1 [expr {$xr - 0.3}] [expr {$db - 1.3}] [expr {$xr + 0.1}] [expr {$db - 0.9}]
        to_bus $b [expr {$xr - 0.3}] [expr {$db - 1.25}] [expr {$db - 0.95}]
    }
    return [list [expr {$ox - $hw}] [expr {$db - 1.27}] $xr $dt]
}



# Forget the buses of the last group, so that the next group draws its own.
proc bus_reset {} {
    global te_bus te_via
    set te_bus [dict create]
    set te_via [dict create]
}

# A cap_cmim of w x w centred on (xc, yc), right of its two buses: the top
# plate (TopMetal1) through TopVia1, Metal5, Via4 and Metal4 to the bus of
# top, the bottom plate (Metal5) through a tab, Via4 and Metal4 to the bus
# of bot. Both buses lie left of the capacitor.
proc mim {name xc yc w top bot} {
    global te_bus te_via
    set h [expr {$w / 2.0}]
    if {$w > 30} { bigmim $name $xc $yc $w } else { device cap_cmim $name $xc $yc w $w l $w }
    set tx [dict get $te_bus $top]
    set bx [dict get $te_bus $bot]
    set xe [expr {$xc - $h - 0.3}]
    set yb [expr {$yc - $h}]
    rect m5   [expr {$xe - 2.0}] [expr {$yb - 0.2}] $xe [expr {$yb + 1.0}]
    rect via4 [expr {$xe - 1.8}] $yb [expr {$xe - 1.2}] [expr {$yb + 0.6}]
    rect m4   $bx [expr {$yb - 0.1}] [expr {$xe - 1.1}] [expr {$yb + 0.7}]
    rect via3 [expr {$bx + 0.1}] $yb [expr {$bx + 0.5}] [expr {$yb + 0.4}]
    dict lappend te_via $bot $yb [expr {$yb + 0.4}]
    set yt [expr {$yc + 2.0}]
    rect m6   [expr {$tx - 0.6}] $yt [expr {$xc - $h + 1.0}] [expr {$yt + 2.6}]
    rect m5   [expr {$tx - 0.2}] [expr {$yt - 0.1}] [expr {$tx + 1.2}] [expr {$yt + 2.2}]
    rect via5 $tx [expr {$yt + 0.8}] [expr {$tx + 1.0}] [expr {$yt + 1.8}]
    rect via4 [expr {$tx + 0.1}] $yt [expr {$tx + 0.5}] [expr {$yt + 0.4}]
    rect m4   $tx [expr {$yt - 0.6}] [expr {$tx + 0.6}] [expr {$yt + 0.5}]
    rect via3 [expr {$tx + 0.1}] [expr {$yt - 0.5}] [expr {$tx + 0.5}] [expr {$yt - 0.1}]
    dict lappend te_via $top [expr {$yt - 0.5}] [expr {$yt - 0.1}]
}

# The kit's generator draws a cap_cmim of 30u at most. A larger one (up to
# the deck's 5625 um2, MIM.g) is painted as the generator paints a smaller
# one: Metal5 plate 0.6 beyond the MIM, a 0.2 ring of mimcap round the
# mimcapcontact; in a cell of its own, centred on (xc, yc).
proc bigmim {name xc yc w} {
    global te_top
    set def cmim_[string map {. p} $w]
    if {$def ni [cellname list allcells]} {
        file delete -force $def.mag
        load $def
        set h [expr {$w / 2.0}]
        set b [expr {$h + 0.6}]
        set c [expr {$h - 0.2}]
        rect metal5 -$b -$b $b $b
        ring mimcap -$h -$h $h $h 0.2
        rect mimcapcontact -$c -$c $c $c
        load $te_top
    }
    box values 0 0 0 0
    getcell $def
    identify $name
    place_at $name $xc $yc
}

# Wells and rings of an NMOS row in an isolated p-well, tied to the row's own
# bulk: box is the row's box from mos. An n-well ring from A+0.6 to A+2.1
# with its n-tap ring at A+0.95 and a buried n-layer (dnwell) to A+1.6, the
# ring on the bus of net iso through a Via1 on its right side, 5.0 above the
# row's middle unless dy says otherwise. Returns the ring's outer box.
proc isowell {box iso {dy 5.0}} {
    lassign $box ax0 ay0 ax1 ay1
    set grown {{d} {
        upvar ax0 ax0 ay0 ay0 ax1 ax1 ay1 ay1
        return [list [expr {$ax0 - $d}] [expr {$ay0 - $d}] [expr {$ax1 + $d}] [expr {$ay1 + $d}]]
    }}
    rect nwell {*}[apply $grown 2.1]
    rect pwell {*}[apply $grown 0.6]
    rect dnwell {*}[apply $grown 1.6]
    tapring nsc {*}[apply $grown 1.25] 0.3
    set xv [expr {$ax1 + 1.25}]
    set yv [expr {($ay0 + $ay1) / 2.0 + $dy}]
    rect via1 [expr {$xv - 0.05}] [expr {$yv - 0.2}] [expr {$xv + 0.35}] [expr {$yv + 0.2}]
    to_bus $iso [expr {$xv - 0.05}] [expr {$yv - 0.2}] [expr {$yv + 0.2}]
    return [apply $grown 2.1]
}
