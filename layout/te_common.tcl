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
    global te_top
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$args
    set def [instance list celldef $name]
    load $def
    select top cell
    set local [box values]
    load $te_top
    select cell $name
    move to [expr {$ox + [lindex $local 0]}] [expr {$oy + [lindex $local 1]}]
    select clear
    puts "DEVICE $name $gen origin ($ox, $oy) local bbox $local"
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

# Check in Magic, write the cell and its GDS, and report the cell's size.
proc te_end {} {
    global te_top
    load $te_top
    select top cell
    set b [box values]
    set w [expr {[lindex $b 2] - [lindex $b 0]}]
    set h [expr {[lindex $b 3] - [lindex $b 1]}]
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
    writeall force
    gds write ${te_top}.gds
    puts "WROTE [file join [pwd] ${te_top}.gds]"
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
