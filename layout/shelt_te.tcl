# ---------------------------------------------------------------------------
# shelt_te.tcl  layout of the log kind of the translinear element
# ---------------------------------------------------------------------------
# Draws shelt_te (cells/shelt_te.spice) from the kit's device generators and
# writes build/layout/shelt_te.mag and .gds. Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/shelt_te.tcl
#
# Plan: one transistor a row, left edges at x = 0, rows from the top:
#   M0 (n-well on E) | MR, MEN, MU (one n-well on VDD) | MF in its isolated
#   p-well tied to its source SF by taps above and below it (buried n-layer,
#   n-well and n-tap rings on VDD) | MB (one row of 5 fingers), MMS, MD, MM (two rows of 8 fingers)
#   in the substrate.
# Each row's drain, gate and source leave to the right in Metal2 onto a
# channel of Metal3 buses, one a net (te_common.tcl, mos). Right of the
# channel: CC, cap_cmim 16u x 16u (top plate B, bottom plate G), and RS, the
# rppd 2u x 43u in four legs (b = 3), from the kit's KLayout PCell.
# The wire loads of the schematic (XCPG, XCPS, XCPR) are not drawn: the
# extraction gives the wiring's capacitance.

source [file join [file dirname [info script]] te_common.tcl]
te_run {
    te_begin shelt_te

    set x0 53.5
    foreach net {VDD E C G B R SF MS NB PB EN GN VSS} {
        bus_at $net $x0
        set x0 [expr {$x0 + 1.2}]
    }

    # next row's diffusion top, 1.4 under the last row's bottom
    proc below {box {gap 1.4}} { return [expr {[lindex $box 1] - $gap}] }

    # -----------------------------------------------------------------------
    # PMOS rows
    # -----------------------------------------------------------------------
    #                  gen          name x0 ytop  w    l    nf  d  g   s   b
    set r0 [mos sg13_lv_pmos m0   0 0.0   2    1    20  C  G   E   E]
    rect nwell -0.6 [expr {[lindex $r0 1] - 0.35}] [expr {[lindex $r0 2] + 0.4}] 0.6

    # VDD well, 3.0 under the E well (NW.b1 1.8, NBL.c 3.2 between the buried
    # layers that the kit generates under wide wells)
    set y [expr {[lindex $r0 1] - 0.35 - 3.0 - 0.6}]
    set r1 [mos sg13_lv_pmos mr   0 $y    2    1    1   R  G   VDD VDD]
    set r2 [mos sg13_lv_pmos men  0 [below $r1] 2 0.13 1   G  GN  VDD VDD]
    set r3 [mos sg13_lv_pmos mu   0 [below $r2] 8 4    6   G  PB  VDD VDD]
    rect nwell -0.6 [expr {[lindex $r3 1] - 0.35}] [expr {[lindex $r3 2] + 0.4}] [expr {$y + 0.6}]
    set wellbottom [expr {[lindex $r3 1] - 0.35}]

    # -----------------------------------------------------------------------
    # MF: VDD B SF SF, in its isolated p-well
    # -----------------------------------------------------------------------
    # n-well ring A+0.6 to A+2.1, n-tap ring at A+0.95, buried n-layer to A+1.6
    # (as in shelt_te_int.tcl); the ring's top 3.0 under the VDD well
    # second p-well tap above the gate strip, on SF: the 20 um fingers reach
    # beyond 20 um of the tap under the row (LU.b). Its contact starts 0.65
    # over the diffusion (M1.e, M2.e to the gate strip), its diffusion ends
    # 0.37 higher.
    set tapgap 0.65
    set taprise [expr {$tapgap + 0.37}]
    set y [expr {$wellbottom - 3.0 - 2.1 - $taprise}]
    set rf [mos sg13_lv_nmos mf   0 $y    20   1    4   VDD B  SF  SF]
    lassign $rf ax0 ay0 ax1 ay1
    set ty [expr {$ay1 + $tapgap}]
    tap psc [expr {$ax0 + 0.1}] $ty [expr {$ax1 - 0.6}] [expr {$ty + 0.3}]
    rect m1   [expr {$ax0 + 0.04}] [expr {$ty - 0.06}] [expr {$ax1 + 0.1}] [expr {$ty + 0.36}]
    rect via1 [expr {$ax1 - 0.3}] [expr {$ty - 0.05}] [expr {$ax1 + 0.1}] [expr {$ty + 0.35}]
    to_bus SF [expr {$ax1 - 0.3}] [expr {$ty - 0.05}] [expr {$ty + 0.35}]
    set ay1 [expr {$ay1 + $taprise}]
    proc grown {d} {
        upvar ax0 ax0 ay0 ay0 ax1 ax1 ay1 ay1
        return [list [expr {$ax0 - $d}] [expr {$ay0 - $d}] [expr {$ax1 + $d}] [expr {$ay1 + $d}]]
    }
    rect nwell {*}[grown 2.1]
    rect pwell {*}[grown 0.6]
    rect dnwell {*}[grown 1.6]
    tapring nsc {*}[grown 1.25] 0.3
    set xv [expr {$ax1 + 1.25}]
    set yv [expr {($ay0 + $ay1) / 2.0 + 5.0}]
    rect via1 [expr {$xv - 0.05}] [expr {$yv - 0.2}] [expr {$xv + 0.35}] [expr {$yv + 0.2}]
    to_bus VDD [expr {$xv - 0.05}] [expr {$yv - 0.2}] [expr {$yv + 0.2}]

    # -----------------------------------------------------------------------
    # NMOS rows in the substrate, 1.0 clear of the buried layer (NBL.e) and the ring
    # -----------------------------------------------------------------------
    set y [expr {$ay0 - 2.1 - 1.4}]
    set rb  [mos sg13_lv_nmos mb  0 $y    5.6  5.6  5   SF NB  VSS VSS]
    set rs  [mos sg13_lv_nmos mms 0 [below $rb] 4 0.13 2 MS EN VSS VSS]
    set rd  [mos sg13_lv_nmos md  0 [below $rs] 1   6    1   R  R   MS  VSS sep]
    set rm1 [mos sg13_lv_nmos mm1 0 [below $rd] 1   6    8   SF R   MS  VSS sep]
    set rm2 [mos sg13_lv_nmos mm2 0 [below $rm1] 1  6    8   SF R   MS  VSS sep]

    # -----------------------------------------------------------------------
    # CC: B G, cap_cmim 16u x 16u, right of the channel
    # -----------------------------------------------------------------------
    set xc 80.0; set yc -12.0
    device cap_cmim cc $xc $yc w 16 l 16
    set gx [dict get $te_bus G]
    set bx [dict get $te_bus B]
    # bottom plate (Metal5) to the G bus: Metal5 tab, Via4, Metal4, Via3
    set xe [expr {$xc - 8.3}]
    rect m5   [expr {$xe - 2.0}] [expr {$yc - 8.2}] $xe [expr {$yc - 7.0}]
    rect via4 [expr {$xe - 1.8}] [expr {$yc - 8.0}] [expr {$xe - 1.2}] [expr {$yc - 7.4}]
    rect m4   $gx [expr {$yc - 8.1}] [expr {$xe - 1.1}] [expr {$yc - 7.3}]
    rect via3 [expr {$gx + 0.1}] [expr {$yc - 8.0}] [expr {$gx + 0.5}] [expr {$yc - 7.6}]
    rect m3   $gx [expr {$yc - 8.1}] [expr {$gx + 0.6}] [expr {$yc - 7.5}]
    # top plate (TopMetal1) to the B bus: TopVia1, Metal5, Via4, Metal4, Via3
    rect m6   [expr {$bx - 0.6}] [expr {$yc + 2.0}] [expr {$xc - 6.0}] [expr {$yc + 4.6}]
    rect m5   [expr {$bx - 0.2}] [expr {$yc + 1.9}] [expr {$bx + 1.2}] [expr {$yc + 4.2}]
    rect via5 [expr {$bx}]      [expr {$yc + 2.8}] [expr {$bx + 1.0}] [expr {$yc + 3.8}]
    rect via4 [expr {$bx + 0.1}] [expr {$yc + 2.0}] [expr {$bx + 0.5}] [expr {$yc + 2.4}]
    rect m4   $bx [expr {$yc + 1.4}] [expr {$bx + 0.6}] [expr {$yc + 2.5}]
    rect via3 [expr {$bx + 0.1}] [expr {$yc + 1.5}] [expr {$bx + 0.5}] [expr {$yc + 1.9}]
    dict lappend te_via B [expr {$yc + 1.5}] [expr {$yc + 1.9}]
    dict lappend te_via G [expr {$yc - 8.0}] [expr {$yc - 7.6}]

    # -----------------------------------------------------------------------
    # RS: G SF VSS, rppd w=2u l=43u b=3, under the capacitor
    # -----------------------------------------------------------------------
    # Magic's own snake rppd does not read back from GDS as one resistor, so the
    # kit's KLayout PCell is drawn (layout/rppd_pcell.py) and read here as it is.
    # Its two ends lie at the bottom of its outer legs: Metal1 at
    # (0.02..1.98, -0.43..-0.13) and (6.56..8.52, -0.45..-0.15) in its cell.
    exec klayout -b -r [file join $te_root layout rppd_pcell.py] -rd w=2u -rd l=43u -rd b=3 \
        -rd cell=shelt_te_rs -rd gds=shelt_te_rs.gds >@ stdout 2>@ stderr
    gds readonly true
    gds read shelt_te_rs.gds
    gds readonly false
    load $te_top
    set xr 75.0; set yr -68.0
    box values 0 0 0 0
    getcell shelt_te_rs
    identify rs
    puts "RS origin ($xr, $yr) local bbox [place_at rs $xr $yr]"
    # each end: Via1, a Metal2 drop, Via2, Metal3, Via3, then Metal4 to its bus
    proc rs_end {net xm depth} {
        global te_bus te_via yr
        set bx [dict get $te_bus $net]
        set y0 [expr {$yr - $depth}]
        rect via1 [expr {$xm - 0.2}] [expr {$yr - 0.45}] [expr {$xm + 0.2}] [expr {$yr - 0.11}]
        rect m2   [expr {$xm - 0.3}] [expr {$y0 - 0.5}] [expr {$xm + 0.3}] [expr {$yr - 0.08}]
        rect via2 [expr {$xm - 0.2}] [expr {$y0 - 0.45}] [expr {$xm + 0.2}] [expr {$y0 - 0.05}]
        rect m3   [expr {$xm - 0.3}] [expr {$y0 - 0.5}] [expr {$xm + 0.3}] [expr {$y0 + 0.8}]
        rect via3 [expr {$xm - 0.2}] [expr {$y0 + 0.3}] [expr {$xm + 0.2}] [expr {$y0 + 0.7}]
        rect m4   $bx [expr {$y0 + 0.25}] [expr {$xm + 0.3}] [expr {$y0 + 0.75}]
        rect via3 [expr {$bx + 0.1}] [expr {$y0 + 0.3}] [expr {$bx + 0.5}] [expr {$y0 + 0.7}]
        dict lappend te_via $net [expr {$y0 + 0.3}] [expr {$y0 + 0.7}]
    }
    rs_end G  [expr {$xr + 1.0}] 1.5
    rs_end SF [expr {$xr + 7.54}] 3.0

    draw_buses

    # -----------------------------------------------------------------------
    # Ports, in the order of .subckt shelt_te E B C NB PB EN GN VDD VSS
    # -----------------------------------------------------------------------
    foreach net {E B C NB PB EN GN VDD VSS} {
        lassign [bus_span $net] bx lo hi
        pin $net m3 $bx [expr {$lo - 0.1}] [expr {$bx + 0.6}] [expr {$hi + 0.1}]
    }

    te_end
}
