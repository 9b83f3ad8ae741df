# ---------------------------------------------------------------------------
# shelt_core.tcl  layout of the translinear core
# ---------------------------------------------------------------------------
# Draws shelt_core (cells/shelt_core.spice and the files that it includes)
# from the kit's device generators and the cells that layout/shelt_te.tcl,
# layout/shelt_te_int.tcl and layout/shelt_load.tcl write, and writes
# build/layout/shelt_core.mag and .gds. Run from the project's root after
# those scripts (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/shelt_core.tcl
#
# Plan (x to the right, y up, um): a trunk of Metal4 tracks, one a net,
# runs across the core under y = 0. Every group stands above or below it
# and reaches it with Metal3 (the element cells' port buses, extended, and
# each group's own channel of buses), with one Via3 on its own track.
#   above: the compressor element C between expander elements 1 and 2;
#          CFN; the filter rppds of NB and PB; the integrator elements, TA and TS of each integrator a
#          mirror pair about their emitter wires; C1 and C2
#   below: expander elements 3 and 4 with the feedback element F between
#          them, under C; the NMOS rows (bias lines, their filter switches,
#          cascodes, expander gate); the load cell;
#          the PMOS rows (PB diode and its filter switches, level-shift
#          followers and their sinks, parking and power-down switches);
#          the matched arrays of the charge sources against XMRP and of
#          the level-shift sinks against XMR
#   over the top row of log elements: the small capacitors
# The wire loads of the schematic (cparasitic) are not drawn: the
# extraction gives the wiring's capacitance.

source [file join [file dirname [info script]] te_common.tcl]
te_run {
    te_begin shelt_core

    # -----------------------------------------------------------------------
    # Device sizes (cells/shelt_core.spice, shelt_integrator.spice,
    # shelt_expander.spice, shelt_compressor.spice): w is per finger, so the
    # schematic's w is w x nf; row is the most fingers drawn in one row. The
    # matched arrays draw one finger a unit: MC is XMC1 and XMC2 of one
    # integrator together, MS one integrator's XMS.
    # -----------------------------------------------------------------------
    #              gen            w       l      nf    row
    set size {
        MNC   {sg13_lv_nmos   1       4      2     2 }
        MNB   {sg13_lv_nmos   2       8      4     4 }
        MNQ   {sg13_lv_nmos   1       4      8     8 }
        MNP   {sg13_lv_nmos   2       8      16    4 }
        MPB   {sg13_lv_pmos   8       4      12    6 }
        MRC   {sg13_lv_nmos   8       2      16    8 }
        MCD   {sg13_lv_nmos   3       4      2     2 }
        MCP   {sg13_lv_pmos   8       8      6     6 }
        MSC   {sg13_lv_nmos   8       2      8     8 }
        MF    {sg13_lv_pmos   4       0.5    24    8 }
        MFB   {sg13_lv_pmos   6       2      3     3 }
        KO    {sg13_lv_pmos   2       0.13   1     1 }
        KC    {sg13_lv_pmos   1       0.13   1     1 }
        MPX   {sg13_lv_pmos   4       0.13   1     1 }
        MEC   {sg13_lv_pmos   5       0.5    32    16}
        MNF   {sg13_lv_nmos   2       4      1     1 }
        MNS   {sg13_lv_nmos   4       8      1     1 }
        IPN   {sg13_lv_nmos   0.5     0.13   1     1 }
        IPP   {sg13_lv_pmos   1       0.13   1     1 }
        SN    {sg13_lv_nmos   1       0.13   1     1 }
        SP    {sg13_lv_pmos   6       0.13   1     1 }
        MC    {sg13_lv_pmos   8.24    8      6     - }
        MRP   {sg13_lv_pmos   7.92    8      6     - }
        MS    {sg13_lv_nmos   4       16     4     - }
        MR    {sg13_lv_nmos   4       16     8     - }
    }
    # capacitors: cap_cmim w = l; CU is a unit of C1 and C2, eight each
    set cap {CU 26.83  CC 28  CFN 40  CNS 20  CNC 10}
    # bias-line filter resistors: rppd w, l, b (the kit's KLayout PCell)
    set res {RNB {0.5u 96u 7}  RPB {0.5u 48u 3}}

    # -----------------------------------------------------------------------
    # Trunk: one Metal4 track a net, from the top. The compressor's and the
    # feedback element's buses meet at the same x from above and below, so
    # the compressor's nets (X, XB, VDD on its GN) sit above the feedback
    # element's (FB, B3, EN on its GN).
    # -----------------------------------------------------------------------
    set trunk {X XB VDD V1 V2 B2 B2F B3F IB PARK_N PRE PRE_N PARK NBD PBD PB NB NC NS MR
               CS1 CS2 MS1 MS2 GC OUT EN B3 FB D VSS}
    set trk [dict create]
    set i 0
    foreach net $trunk {
        dict set trk $net [list [expr {-1.2 * $i - 0.6}] [expr {-1.2 * $i}]]
        incr i
    }
    set ytop [expr {3.0}]
    set ybot [expr {-1.2 * $i - 3.0}]
    set taps [dict create]
    # A Via3 from the Metal3 at x onto the track of net.
    # Each vertical is kept, to prove at the end that no two of other nets
    # meet in the trunk.
    set verticals {}
    proc ttap {net x above} {
        global trk taps verticals
        lassign [dict get $trk $net] y0 y1
        rect via3 [expr {$x + 0.1}] [expr {$y0 + 0.1}] [expr {$x + 0.5}] [expr {$y1 - 0.1}]
        dict lappend taps $net $x
        lappend verticals [list $net $x $above]
    }
    # Extend every bus of the current group to its track, except local ones.
    proc group_to_trunk {{local {}}} {
        global te_bus te_via trk
        dict for {net bx} $te_bus {
            if {$net in $local || ![dict exists $te_via $net]} continue
            lassign [dict get $trk $net] y0 y1
            ttap $net $bx [expr {[tcl::mathfunc::max {*}[dict get $te_via $net]] > 0}]
            dict lappend te_via $net [expr {$y0 + 0.1}] [expr {$y1 - 0.1}]
        }
        draw_buses
        bus_reset
    }
    # A cell's port buses, extended in Metal3 from their track to the
    # cell's far edge; ports is a list of {local-x net}.
    proc cell_to_trunk {ports yfar} {
        global trk
        foreach {x net} $ports {
            lassign [dict get $trk $net] y0 y1
            if {$yfar > $y1} {
                rect m3 $x $y0 [expr {$x + 0.6}] $yfar
            } else {
                rect m3 $x $yfar [expr {$x + 0.6}] $y1
            }
            ttap $net $x [expr {$yfar > $y1}]
        }
    }

    # Whether buses {x net ...} from above meet none of another net from below.
    proc clear {ports} {
        global verticals trk
        foreach {xa na} $ports {
            foreach b $verticals {
                lassign $b nb xb above
                if {$above || $na eq $nb || abs($xa - $xb) >= 0.81} continue
                if {[lindex [dict get $trk $nb] 1] + 0.21 > [lindex [dict get $trk $na] 0]} { return 0 }
            }
        }
        return 1
    }

    # Rows of a group: mos rows stacked down from the group's cursor.
    proc rowwidth {l nf} { return [expr {$nf * ($l + 0.38) + 0.9}] }
    proc rows {x0 list} {
        global size gy
        set box {}
        foreach r $list {
            lassign $r key inst d g s b bulk
            lassign [dict get $size $key] gen w l nf maxnf
            if {$bulk eq ""} { set bulk merge }
            set left $nf
            set k 0
            while {$left > 0} {
                set n [expr {min($left, $maxnf)}]
                set rb [mos $gen $inst$k $x0 $gy $w $l $n $d $g $s $b $bulk]
                set gy [expr {[lindex $rb 1] - 1.4}]
                set box [expr {$box eq "" ? $rb : [list [expr {min([lindex $box 0], [lindex $rb 0])}] \
                    [lindex $rb 1] [expr {max([lindex $box 2], [lindex $rb 2])}] [lindex $box 3]]}]
                set left [expr {$left - $n}]
                incr k
            }
        }
        return $box
    }
    # One n-well over a box of PMOS rows.
    proc well {box} {
        lassign $box x0 y0 x1 y1
        rect nwell [expr {$x0 - 0.6}] [expr {$y0 - 0.35}] [expr {$x1 + 0.4}] [expr {$y1 + 0.6}]
    }

    # A common-centroid order of units: counts is {net n ...}, every n even;
    # the left half places each net's n/2 units at even spacing, the right
    # half is its mirror image.
    proc centroid {counts} {
        set half 0
        foreach {net n} $counts {
            if {$n % 2} { error "centroid: $net has an odd count $n" }
            incr half [expr {$n / 2}]
        }
        set slots {}
        set i 0
        foreach {net n} $counts {
            for {set k 0} {$k < $n / 2} {incr k} {
                lappend slots [list [expr {($k + 0.5) * $half / ($n / 2.0)}] $i $net]
            }
            incr i
        }
        set left {}
        foreach slot [lsort -real -index 0 [lsort -integer -index 1 $slots]] { lappend left [lindex $slot 2] }
        return [concat $left [lreverse $left]]
    }

    # A row of one-finger units, left edge x0, diffusion tops at ytop. slots
    # names each unit's drain net, "-" for a dummy (gate and drain on the
    # source); widths gives each drain net's w. The units' gates join in one
    # Metal2 line, sources in a Metal1 strap with the bulk tap under the row;
    # each drain, and the gate line, rises in Metal3 to a Metal2 track of its
    # net above the row (tracks from the row up, the gate's last unless a
    # drain has it). Every
    # track leaves to the right onto its bus. Returns the box.
    proc unitrow {gen l slots widths gnet snet x0 ytop tracks} {
        set p [expr {$l + 0.68 + 1.2}]
        set wmax [tcl::mathfunc::max {*}[dict values $widths]]
        set yb [expr {$ytop - $wmax}]
        set n [llength $slots]
        set xr [expr {$x0 + $n * $p + 0.6}]
        set first [dict create]
        set i 0
        foreach net $slots {
            set w [dict get $widths $net]
            set ox [expr {$x0 + ($i + 0.5) * $p}]
            set oy [expr {$ytop - ($w / 2.0 - 0.095)}]
            set db [expr {$ytop - $w}]
            device $gen u[incr ::te_unit] $ox $oy w $w l $l nf 1 guard 0 topc 1 botc 0 \
                conn_gates 1 viasrc 0 viadrn +70 viagate 100
            set xs [expr {$ox + $l / 2.0 + 0.19}]
            set xd [expr {$ox - $l / 2.0 - 0.19}]
            rect m1 [expr {$xs - 0.13}] [expr {$yb - 0.6}] [expr {$xs + 0.13}] [expr {$db + 0.2}]
            if {$net eq "-"} {
                rect m1 [expr {$xd - 0.13}] [expr {$yb - 0.6}] [expr {$xd + 0.13}] [expr {$ytop + 0.3}]
            } else {
                if {![info exists gl]} { set gl [expr {$ox - $l / 2.0}]; set gm $ox }
                set gr [expr {$ox + $l / 2.0}]
                set k [lsearch $tracks $net]
                if {$k < 0} { error "unit drain $net has no track" }
                set ym [expr {$db + 0.35 * $w}]
                set yt [expr {$ytop + 0.9 + 0.8 * $k}]
                rect m2 [expr {$xd - 0.25}] [expr {$ym - 0.3}] [expr {$xd + 0.25}] [expr {$ym + 0.3}]
                rect via2 [expr {$xd - 0.2}] [expr {$ym - 0.2}] [expr {$xd + 0.2}] [expr {$ym + 0.2}]
                rect m3 [expr {$xd - 0.3}] [expr {$ym - 0.3}] [expr {$xd + 0.3}] [expr {$yt + 0.4}]
                rect via2 [expr {$xd - 0.2}] $yt [expr {$xd + 0.2}] [expr {$yt + 0.4}]
                if {![dict exists $first $net]} { dict set first $net [expr {$xd - 0.3}] }
            }
            incr i
        }
        # gate line and its riser, drain tracks, source strap and tap
        rect m2 $gl [expr {$ytop + 0.12}] $gr [expr {$ytop + 0.32}]
        if {$gnet ni $tracks} { lappend tracks $gnet }
        set k [lsearch $tracks $gnet]
        set yt [expr {$ytop + 0.9 + 0.8 * $k}]
        rect m2 [expr {$gm - 0.3}] [expr {$ytop + 0.02}] [expr {$gm + 0.3}] [expr {$ytop + 0.42}]
        rect via2 [expr {$gm - 0.2}] [expr {$ytop + 0.02}] [expr {$gm + 0.2}] [expr {$ytop + 0.42}]
        rect m3 [expr {$gm - 0.3}] [expr {$ytop - 0.03}] [expr {$gm + 0.3}] [expr {$yt + 0.4}]
        rect via2 [expr {$gm - 0.2}] $yt [expr {$gm + 0.2}] [expr {$yt + 0.4}]
        set x [expr {$gm - 0.3}]
        if {[dict exists $first $gnet]} { set x [expr {min($x, [dict get $first $gnet])}] }
        dict set first $gnet $x
        set k 0
        foreach net $tracks {
            set yt [expr {$ytop + 0.9 + 0.8 * $k}]
            to_bus $net [dict get $first $net] $yt [expr {$yt + 0.4}]
            incr k
        }
        rect m1 [expr {$x0 + 0.5 * $p + $l / 2.0 + 0.06}] [expr {$yb - 0.6}] [expr {$xr + 0.1}] [expr {$yb - 0.3}]
        rect via1 [expr {$xr - 0.3}] [expr {$yb - 0.65}] [expr {$xr + 0.1}] [expr {$yb - 0.25}]
        to_bus $snet [expr {$xr - 0.3}] [expr {$yb - 0.6}] [expr {$yb - 0.3}]
        set contact [expr {[string match *pmos $gen] ? "nsc" : "psc"}]
        tap $contact [expr {$x0 + 0.1}] [expr {$yb - 1.2}] [expr {$xr - 0.6}] [expr {$yb - 0.9}]
        rect m1 [expr {$x0 + 0.1}] [expr {$yb - 1.26}] [expr {$xr + 0.1}] [expr {$yb - 0.3}]
        return [list $x0 [expr {$yb - 1.27}] $xr [expr {$ytop + 0.9 + 0.8 * [llength $tracks]}]]
    }
    set ::te_unit 0

    # An rppd of the kit's KLayout PCell (layout/rppd_pcell.py), with its
    # cell's bottom-left at (x0, yb); for an odd b, b + 1 legs 0.18 apart,
    # both ends lie at its bottom, on Metal1 at (0.02..w-0.02, -0.43..-0.13)
    # and under the last leg, b (w + 0.18) further right. The left end (net a)
    # drops 1.2 in Metal2 and runs to its bus under the right end (net b),
    # which runs to its bus at its own height. Returns the right edge.
    proc rppd {name w l b x0 yb a bnet} {
        global te_root te_top
        if {$b % 2 != 1} { error "rppd $name: the ends are placed for an odd b" }
        exec klayout -b -r [file join $te_root layout rppd_pcell.py] -rd w=$w -rd l=$l -rd b=$b \
            -rd cell=shelt_core_$name -rd gds=shelt_core_$name.gds >@ stdout 2>@ stderr
        gds readonly true
        gds read shelt_core_$name.gds
        gds readonly false
        load $te_top
        box values 0 0 0 0
        getcell shelt_core_$name
        identify $name
        lassign [place_at $name 0 0] lx0 ly0 lx1 ly1
        set ox [expr {$x0 - $lx0}]
        set oy [expr {$yb - $ly0}]
        place_at $name $ox $oy
        set wu [expr {[string trimright $w u]}]
        set xa [expr {$ox + $wu / 2.0}]
        set xb [expr {$ox + $b * ($wu + 0.18) + $wu / 2.0}]
        rect via1 [expr {$xa - 0.2}] [expr {$oy - 0.43}] [expr {$xa + 0.2}] [expr {$oy - 0.13}]
        rect m2 [expr {$xa - 0.25}] [expr {$oy - 1.9}] [expr {$xa + 0.25}] [expr {$oy - 0.08}]
        to_bus $a [expr {$xa - 0.25}] [expr {$oy - 1.9}] [expr {$oy - 1.5}]
        rect via1 [expr {$xb - 0.2}] [expr {$oy - 0.45}] [expr {$xb + 0.2}] [expr {$oy - 0.15}]
        to_bus $bnet [expr {$xb - 0.25}] [expr {$oy - 0.5}] [expr {$oy - 0.1}]
        return [expr {$ox + $lx1}]
    }

    # Place a cell (a .mag in build/layout) with its origin at (ox, oy).
    proc cell {def inst ox oy} {
        box values 0 0 0 0
        getcell $def
        identify $inst
        return [place_at $inst $ox $oy]
    }

    # -----------------------------------------------------------------------
    # Log elements: C between E1 and E2 above the trunk, F between E3 and E4
    # below it, all in one orientation. Their port buses (shelt_te.tcl) are
    # at x = 53.5 + 1.2 k for VDD E C G B R SF MS NB PB EN GN VSS.
    # -----------------------------------------------------------------------
    set tex [dict create]
    set k 0
    foreach port {VDD E C G B R SF MS NB PB EN GN VSS} {
        dict set tex $port [expr {53.5 + 1.2 * $k}]
        incr k
    }
    proc te_ports {ox nets} {
        global tex
        set out {}
        foreach {port net} $nets { lappend out [expr {$ox + [dict get $tex $port]}] $net }
        return $out
    }
    set exp   {VDD VDD E VDD C D  B B3 NB NB PB PB EN EN GN EN  VSS VSS}
    set comp  {VDD VDD E VDD C X  B XB NB NB PB PB EN EN GN VDD VSS VSS}
    set fb    {VDD VDD E VDD C FB B B3 NB NB PB PB EN EN GN EN  VSS VSS}
    set lb [cell shelt_te probe 0 0]
    lassign $lb lx0 ly0 lx1 ly1
    select cell probe
    delete
    set pitch [expr {$lx1 - $lx0 + 4.0}]
    set oya [expr {$ytop - $ly0}]
    set oyb [expr {$ybot - $ly1}]
    foreach {inst nets col above} [list e1 $exp 0 1  xc $comp 1 1  e2 $exp 2 1 \
                                        e3 $exp 0 0  xf $fb 1 0    e4 $exp 2 0] {
        set ox [expr {$col * $pitch - $lx0}]
        set oy [expr {$above ? $oya : $oyb}]
        cell shelt_te $inst $ox $oy
        cell_to_trunk [te_ports $ox $nets] [expr {$above ? $oy + $ly1 : $oy + $ly0}]
    }
    set xnext [expr {3 * $pitch}]
    # CFN (NB) above the trunk right of the log elements
    set w [dict get $cap CFN]
    bus_at NB [expr {$xnext + 1.0}]
    bus_at VSS [expr {$xnext + 2.2}]
    mim cfn [expr {$xnext + 6.8 + $w / 2.0}] [expr {$ytop + 1.0 + $w / 2.0}] $w NB VSS
    group_to_trunk
    set x0 [expr {$xnext + 6.8 + $w + 4.6}]

    # the filter resistors above the trunk, standing side by side left of
    # their buses: NBD to NB and PBD to PB, their bodies on the substrate
    set bx [expr {$x0 + 1.5}]
    foreach {key r} $res {
        set legs [expr {[lindex $r 2] + 1}]
        set bx [expr {$bx + $legs * [string trimright [lindex $r 0] u] + ($legs - 1) * 0.18 + 0.4 + 2.0}]
    }
    foreach net {NBD NB PBD PB} {
        bus_at $net $bx
        set bx [expr {$bx + 1.2}]
    }
    set y [expr {$ytop + 2.0}]
    foreach {key d s} {RNB NBD NB  RPB PBD PB} {
        set x0 [expr {[rppd [string tolower $key] {*}[dict get $res $key] $x0 $y $d $s] + 2.0}]
        # the next one 3.0 higher, so that its ends' wires pass over these
        set y [expr {$y + 3.0}]
    }
    group_to_trunk
    set xabove [expr {$bx + 4.0}]

    # -----------------------------------------------------------------------
    # NMOS rows below the trunk, in the substrate
    # -----------------------------------------------------------------------
    set x0 $xnext
    set gy $ybot
    set nrows {
        {MNC mnc IB   IB     NBD VSS sep}
        {MNB mnb NBD  NBD    VSS VSS}
        {MNQ mnq PBD  IB     PQ  VSS sep}
        {MNP mnp PQ   NBD    VSS VSS}
        {MRC mrc NS   NC     MR  VSS sep}
        {MCD mcd NC   NC     VSS VSS}
        {MSC msa CS1  NC     MS1 VSS sep}
        {MSC msb CS2  NC     MS2 VSS sep}
        {MNF mnf VDD  B3     GC  VSS sep}
        {MNS mns GC   NB     VSS VSS}
        {IPN ipn PARK PARK_N VSS VSS}
        {SN  snb NB   PARK   NBD VSS sep}
        {SN  snp NB   PRE    NBD VSS sep}
    }
    set wmax 0
    foreach r $nrows {
        lassign [dict get $size [lindex $r 0]] gen w l nf n
        set wmax [expr {max($wmax, [rowwidth $l $n])}]
    }
    set bx [expr {$x0 + $wmax + 1.5}]
    foreach net {IB NB NBD PQ PB PBD NC NS MR CS1 MS1 CS2 MS2 VDD B3 GC VSS PARK PARK_N PRE} {
        bus_at $net $bx
        set bx [expr {$bx + 1.2}]
    }
    rows $x0 $nrows
    group_to_trunk {PQ}
    set x0 [expr {$bx + 4.0}]

    # the load (layout/shelt_load.tcl), its buses at x = 4.0 + 1.2 k for A R EN VSS
    set lb [cell shelt_load rl 0 0]
    lassign $lb rx0 ry0 rx1 ry1
    set ox [expr {$x0 - $rx0}]
    set oy [expr {$ybot - $ry1}]
    place_at rl $ox $oy
    cell_to_trunk [list [expr {$ox + 4.0}] OUT [expr {$ox + 6.4}] EN [expr {$ox + 7.6}] VSS] [expr {$oy + $ry0}]
    set x0 [expr {$ox + $rx1 + 4.0}]

    # -----------------------------------------------------------------------
    # PMOS rows below the trunk, in two groups: the VDD well; then one well
    # each for the level-shift followers (bulk on OUTF) and the expander
    # cascode (on D), each well 3.4 from the next
    # -----------------------------------------------------------------------
    set vrows {
        {MPB mpb PBD PBD    VDD VDD}
        {MCP mcp NC  PB     VDD VDD}
        {MFB mfa B2F PB     VDD VDD}
        {MFB mfb B3F PB     VDD VDD}
        {KO  koa B2F PARK_N VDD VDD}
        {KO  kob B3F PARK_N VDD VDD}
        {KC  kca CS1 PARK_N VDD VDD}
        {KC  kcb CS2 PARK_N VDD VDD}
        {MPX mpx X   EN     VDD VDD}
        {IPP ipp PARK PARK_N VDD VDD}
        {SP  spb PB  PARK_N PBD VDD sep}
        {SP  spp PB  PRE_N  PBD VDD sep}
    }
    set wells [list [list MF ofa VSS CS1 B2F B2F merge] [list MF ofb VSS CS2 B3F B3F merge] \
                    [list MEC mec OUT GC D D merge]]
    foreach {list nets} [list $vrows {PB PBD VDD NC B2F B3F PARK_N CS1 CS2 X EN PARK PRE_N} \
                              $wells {VSS CS1 B2F CS2 B3F OUT GC D}] {
        set wmax 0
        foreach r $list {
            lassign [dict get $size [lindex $r 0]] gen w l nf n
            set wmax [expr {max($wmax, [rowwidth $l $n])}]
        }
        set bx [expr {$x0 + $wmax + 1.5}]
        foreach net $nets {
            bus_at $net $bx
            set bx [expr {$bx + 1.2}]
        }
        set gy [expr {$ybot - 0.6}]
        if {$list eq $vrows} {
            well [rows $x0 $list]
        } else {
            foreach r $list {
                well [rows $x0 [list $r]]
                set gy [expr {$gy - 3.4}]
            }
        }
        group_to_trunk
        set x0 [expr {$bx + 4.0}]
    }

    # -----------------------------------------------------------------------
    # Matched arrays below the trunk. Charge sources: XMC1 and XMC2 of
    # integrator 1 (drain V1) and of integrator 2 (V2), and XMRP (NS), in
    # one row; level-shift sinks: XMS of integrator 1 (MS1) and 2 (MS2) and
    # XMR (MR), in two rows. Each row is a mirror image about its centre and
    # the two sink rows hold the same units, so every device's centroid is
    # the array's; a dummy at each end of each row.
    # -----------------------------------------------------------------------
    lassign [dict get $size MC] gen wc lc nc
    lassign [dict get $size MRP] gen wr lr nr
    lassign [dict get $size MS] gen ws ls ns
    lassign [dict get $size MR] gen wm lm nm
    set cslots [concat - [centroid [list V1 $nc V2 $nc NS $nr]] -]
    set srow   [concat - [centroid [list MS1 [expr {$ns / 2}] MS2 [expr {$ns / 2}] MR [expr {$nm / 2}]]] -]
    set pc [expr {$lc + 1.88}]
    set ps [expr {$ls + 1.88}]
    set bx [expr {$x0 + max([llength $cslots] * $pc, [llength $srow] * $ps) + 2.1}]
    foreach net {V1 V2 NS PB VDD MS1 MS2 MR VSS} {
        bus_at $net $bx
        set bx [expr {$bx + 1.2}]
    }
    set y [expr {$ybot - 0.6 - 0.9 - 0.8 * 4}]
    set a [unitrow sg13_lv_pmos $lc $cslots [dict create V1 $wc V2 $wc NS $wr - $wc] \
               PB VDD $x0 $y {V1 V2 NS}]
    well $a
    set y [expr {[lindex $a 1] - 0.35 - 3.0 - 0.9 - 0.8 * 4}]
    foreach k {1 2} {
        set a [unitrow sg13_lv_nmos $ls $srow [dict create MS1 $ws MS2 $ws MR $wm - $ws] \
                   NS VSS $x0 $y {MS1 MS2 MR}]
        set y [expr {[lindex $a 1] - 1.4 - 0.9 - 0.8 * 4}]
    }
    group_to_trunk
    set x0 [expr {$bx + 4.0}]

    # -----------------------------------------------------------------------
    # Small capacitors above the top row of log elements; the two buses of
    # each come down over an element's rows (local x 0.5 to 52.5), where the
    # element has no Metal3
    # -----------------------------------------------------------------------
    set ycap [expr {$ytop + $ly1 - $ly0 + 4.0}]
    foreach {col b c top bot} {0 1.0 CC CS1 VSS  1 1.0 CC CS2 VSS  2 1.0 CNS NS VSS
                               2 30.0 CNC NC VSS} {
        set bx [expr {$col * $pitch - $lx0 + $b}]
        bus_at $top $bx
        bus_at $bot [expr {$bx + 1.2}]
        set w [dict get $cap $c]
        mim [string tolower $c$top] [expr {$bx + 5.8 + $w / 2.0}] [expr {$ycap + 1.0 + $w / 2.0}] $w $top $bot
        group_to_trunk
    }
    set xright $x0

    # -----------------------------------------------------------------------
    # Integrator elements above the trunk: TA | TS (mirrored) for each
    # integrator, so that the two emitter buses on the state node are mirror
    # images about the pair's axis and reach their track alike.
    # -----------------------------------------------------------------------
    set tix [dict create]
    set k 0
    foreach port {VDD E C G B NB VSS} {
        dict set tix $port [expr {18.0 + 1.2 * $k}]
        incr k
    }
    set lb [cell shelt_te_int probe 0 0]
    lassign $lb ix0 iy0 ix1 iy1
    select cell probe
    delete
    set gap 3.0
    set oy [expr {$ytop - $iy0}]
    set ox $xabove
    foreach {ta ts state in out cs} {ta1 ts1 V1 XB B2 CS1  ta2 ts2 V2 B2 B3 CS2} {
        # the first place, from ox on, where no bus of the pair meets a bus
        # of another net from below
        while 1 {
            set oxa [expr {$ox - $ix0}]
            set oxs [expr {$oxa + ($ix1 - $ix0) + $gap}]
            set ports {}
            foreach {port net} [list VDD VDD E $state C VSS B $in NB NB VSS VSS] {
                lappend ports [expr {$oxa + [dict get $tix $port]}] $net
            }
            foreach {port net} [list VDD VDD E $state C $cs B $out NB NB VSS VSS] {
                lappend ports [expr {$oxs + $ix0 + $ix1 - [dict get $tix $port] - 0.6}] $net
            }
            if {[clear $ports]} break
            set ox [expr {$ox + 0.6}]
        }
        cell shelt_te_int $ta $oxa $oy
        cell shelt_te_int $ts $oxs $oy
        select cell $ts
        sideways
        select clear
        cell_to_trunk $ports [expr {$oy + $iy1}]
        set ox [expr {$oxs + $ix1 + 4.0}]
    }

    # -----------------------------------------------------------------------
    # C1 and C2 above the trunk: eight units each in a 4 x 4 checkerboard.
    # Each unit's top plate reaches, in TopMetal1, the strap of its net in
    # the gap beside it (gaps 0, 2, 4 carry V1; 1, 3 carry V2), and the
    # straps come down to their tracks through TopVia1, Metal5 and Via4.
    # The bottom plates (VDD) join in Metal5 along each row and at the left.
    # -----------------------------------------------------------------------
    set cu [dict get $cap CU]
    set h [expr {$cu / 2.0}]
    set px 32.0; set py 30.0
    set ax0 [expr {$ox + 5.0}]
    set ay0 [expr {$ytop + 6.0}]
    set ay1 [expr {$ay0 + 4 * $py}]
    for {set r 0} {$r < 4} {incr r} {
        set yc [expr {$ay0 + ($r + 0.5) * $py}]
        for {set c 0} {$c < 4} {incr c} {
            set xc [expr {$ax0 + ($c + 0.5) * $px}]
            set net [expr {($r + $c) % 2 ? "V2" : "V1"}]
            device cap_cmim cu${r}$c $xc $yc w $cu l $cu
            # to the gap of its net: left for V1 in an even column or V2 in an odd one
            if {($net eq "V1") == ($c % 2 == 0)} {
                rect m6 [expr {$ax0 + $c * $px - 1.0}] [expr {$yc - 1.3}] [expr {$xc - $h + 1.0}] [expr {$yc + 1.3}]
            } else {
                rect m6 [expr {$xc + $h - 1.0}] [expr {$yc - 1.3}] [expr {$ax0 + ($c + 1) * $px + 1.0}] [expr {$yc + 1.3}]
            }
            # bottom plate to the left neighbour, or to the VDD strap
            set xl [expr {$c ? $xc - $px + $h : $ax0 - 4.0}]
            rect m5 $xl [expr {$yc - 1.0}] [expr {$xc - $h}] [expr {$yc + 1.0}]
        }
    }
    for {set g 0} {$g <= 4} {incr g} {
        set net [expr {$g % 2 ? "V2" : "V1"}]
        set xg [expr {$ax0 + $g * $px}]
        lassign [dict get $trk $net] y0 y1
        set yv [expr {$y1 + 0.5}]
        rect m6 [expr {$xg - 1.0}] [expr {$yv - 0.8}] [expr {$xg + 1.0}] [expr {$ay1 - 0.5 * $py + 1.3}]
        rect via5 [expr {$xg - 0.5}] $yv [expr {$xg + 0.5}] [expr {$yv + 1.0}]
        rect m5 [expr {$xg - 0.7}] $y0 [expr {$xg + 0.7}] [expr {$yv + 1.4}]
        rect via4 [expr {$xg - 0.2}] [expr {$y0 + 0.1}] [expr {$xg + 0.2}] [expr {$y1 - 0.1}]
        dict lappend taps $net $xg
    }
    lassign [dict get $trk VDD] y0 y1
    rect m5 [expr {$ax0 - 4.0}] $y0 [expr {$ax0 - 2.0}] [expr {$ay1 - 0.5 * $py + 1.0}]
    rect via4 [expr {$ax0 - 3.2}] [expr {$y0 + 0.1}] [expr {$ax0 - 2.8}] [expr {$y1 - 0.1}]
    dict lappend taps VDD [expr {$ax0 - 3.2}]
    set ox [expr {$ax0 + 4 * $px + 4.0}]
    set xright [expr {max($xright, $ox)}]

    # -----------------------------------------------------------------------
    # Trunk tracks, and the ports on them at the left end, in the order of
    # .subckt shelt_core VDD VSS X XB FB OUT IB EN PARK_N PRE PRE_N V1 V2 B2
    # B2F B3 B3F
    # -----------------------------------------------------------------------
    foreach a $verticals {
        lassign $a na xa above
        if {!$above} continue
        foreach b $verticals {
            lassign $b nb xb below
            if {$below || $na eq $nb || abs($xa - $xb) >= 0.81} continue
            if {[lindex [dict get $trk $nb] 1] + 0.21 > [lindex [dict get $trk $na] 0]} {
                error "trunk: $na from above at x = $xa meets $nb from below at x = $xb"
            }
        }
    }
    dict for {net xs} $taps {
        lassign [dict get $trk $net] y0 y1
        rect m4 -4.0 $y0 [expr {[tcl::mathfunc::max {*}$xs] + 0.6}] $y1
    }
    foreach net {VDD VSS X XB FB OUT IB EN PARK_N PRE PRE_N V1 V2 B2 B2F B3 B3F} {
        if {![dict exists $taps $net]} { error "port $net has no track" }
        lassign [dict get $trk $net] y0 y1
        pin $net m4 -4.0 $y0 -2.0 $y1
    }

    te_end
}
