# ---------------------------------------------------------------------------
# shelt_te_int.tcl  layout of the integrator kind of the translinear element
# ---------------------------------------------------------------------------
# Draws shelt_te_int (cells/shelt_te.spice) from the kit's device generators
# and writes build/layout/shelt_te_int.mag and .gds. Run from the project's
# root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/shelt_te_int.tcl
#
# Plan, as in shelt_te.tcl: one transistor a row, left edges at x = 0, rows
# from the top: M0 (n-well on E) | MF in its isolated p-well tied to its
# source G (buried n-layer, n-well and n-tap rings on VDD) | MB in the
# substrate. Each row's drain, gate and source leave to the right in Metal2
# onto a channel of Metal3 buses, one a net; every port is its bus, so that
# the core reaches the element by extending a bus. Right of the channel: CC,
# cap_cmim 8u x 8u (top plate B, bottom plate G).
# The wire load of the schematic (XCPG) is not drawn.

source [file join [file dirname [info script]] te_common.tcl]
te_run {
    te_begin shelt_te_int

    # device sizes: per-finger w, l, fingers (cells/shelt_te.spice)
    #          w    l    nf
    set M0  {  2    1    10 }
    set MF  {  5.5  16   1  }
    set MB  {  8    16   1  }
    set CC  8

    set x0 18.0
    foreach net {VDD E C G B NB VSS} {
        bus_at $net $x0
        set x0 [expr {$x0 + 1.2}]
    }

    # M0: C G E E, in an n-well on E
    set r0 [mos sg13_lv_pmos m0 0 0.0 {*}$M0 C G E E]
    rect nwell -0.6 [expr {[lindex $r0 1] - 0.35}] [expr {[lindex $r0 2] + 0.4}] 0.6

    # MF: VDD B G G, its ring 3.0 under the E well
    set y [expr {[lindex $r0 1] - 0.35 - 3.0 - 2.1}]
    set rf [mos sg13_lv_nmos mf 0 $y {*}$MF VDD B G G]
    # the ring's Via1 on the drain strap (VDD), 0.535 above the box centre
    set ring [isowell $rf VDD 0.535]

    # MB: G NB VSS VSS, 1.4 under the ring
    set y [expr {[lindex $ring 1] - 1.4}]
    mos sg13_lv_nmos mb 0 $y {*}$MB G NB VSS VSS

    # CC: B G, right of the channel
    set xc [expr {$x0 + 1.0 + $CC / 2.0}]
    mim cc $xc [expr {[lindex $ring 1] + 1.0}] $CC B G

    draw_buses

    # Ports, in the order of .subckt shelt_te_int E B C NB VDD VSS
    foreach net {E B C NB VDD VSS} {
        lassign [bus_span $net] bx lo hi
        pin $net m3 $bx [expr {$lo - 0.1}] [expr {$bx + 0.6}] [expr {$hi + 0.1}]
    }

    te_end
}
