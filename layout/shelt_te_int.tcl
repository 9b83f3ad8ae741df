# ---------------------------------------------------------------------------
# shelt_te_int.tcl  layout of the integrator kind of the translinear element
# ---------------------------------------------------------------------------
# Draws shelt_te_int (cells/shelt_te.spice) from the kit's device generators
# and writes build/layout/shelt_te_int.mag and .gds. Run from the project's
# root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/shelt_te_int.tcl
#
# Plan (x to the right, y up, um):
#   y =  0   M0, PMOS output device, 10 fingers of 2u/1u, n-well on E
#   y = -9   MF, NMOS follower 4u/8u in an isolated p-well tied to its own
#            source G: a p-tap beside the source, a buried n-layer (dnwell)
#            under the well and an n-well ring with an n-tap ring on VDD
#   y = -15  MB, NMOS sink 2u/8u in the substrate, p-tap on VSS
#   x = 9.3  m3 bus of G; x = 10.5 m3 bus of B
#   x = 18   CC, cap_cmim 8u x 8u, top plate (TopMetal1) on B, bottom (Metal5) on G
# Horizontal wires are Metal2, the buses Metal3.

source [file join [file dirname [info script]] te_common.tcl]
te_run {
    te_begin shelt_te_int

    # -----------------------------------------------------------------------
    # M0: C G E E, w=20u ng=10 l=1u
    # -----------------------------------------------------------------------
    # Source columns carry Metal2 on their lower 40 %, drain columns on their
    # upper 40 %, and the gates are joined by a Metal2 strip above the fingers,
    # so one horizontal strap of each crosses only its own columns.
    device sg13_lv_pmos m0 0 0 w 2 l 1 nf 10 guard 0 topc 1 botc 0 conn_gates 1 \
        viasrc +40 viadrn -40 viagate 100
    # n-well tie to E below the fingers
    rect nwell -7.7 -2.6 8.2 1.3
    tap nsc   -7.0 -2.2 7.8 -1.9
    rect via1   7.4 -2.25 7.8 -1.85
    rect m2     7.4 -2.25 7.8 -0.5
    # E: source strap; C: drain strap; G: gate strip out to the G bus
    rect m2 -7.0 -0.9 12.0 -0.5
    rect m2 -7.0  0.2 12.0  0.6
    rect m2  6.5  1.025 9.6 1.275
    rect m2  7.4  1.025 9.6 1.425

    # -----------------------------------------------------------------------
    # MF: VDD B G G, w=4u l=8u, in its isolated p-well
    # -----------------------------------------------------------------------
    set yf -9.0
    device sg13_lv_nmos mf 0 $yf w 4 l 8 nf 1 guard 0 topc 1 botc 0 \
        viasrc +40 viadrn -40 viagate 100
    # p-tap of the well, beside the source, joined to it in Metal1
    tap psc 4.74 [expr {$yf - 2.0}] 5.04 [expr {$yf + 1.8}]
    rect m1  4.04 [expr {$yf - 1.9}] 5.04 [expr {$yf + 1.7}]
    # active area of the well: A = (-4.34, yf-2.095) - (5.04, yf+1.905)
    set ax0 -4.34; set ay0 [expr {$yf - 2.095}]; set ax1 5.04; set ay1 [expr {$yf + 1.905}]
    proc grown {d} {
        upvar ax0 ax0 ay0 ay0 ax1 ax1 ay1 ay1
        return [list [expr {$ax0 - $d}] [expr {$ay0 - $d}] [expr {$ax1 + $d}] [expr {$ay1 + $d}]]
    }
    # n-well ring from A+0.6 (nmosi.c, 0.39) to A+2.1, its n-tap ring at A+0.95
    # (NW.e, 0.24 inside the well), buried n-layer (dnwell) to A+1.6 (nmosi.b,
    # 1.24), so that the ring overlaps the layer's inner edge by 1.0 (nmosi.d, 0.62)
    rect nwell {*}[grown 2.1]
    rect pwell {*}[grown 0.6]
    rect dnwell {*}[grown 1.6]
    tapring nsc {*}[grown 1.25] 0.3
    # drain to the VDD ring in Metal1
    rect m1 [expr {$ax0 - 1.25}] [expr {$yf - 0.8}] -4.06 [expr {$yf + 0.8}]
    # source G out to the G bus; gate B out to the B bus
    rect m2 4.09 [expr {$yf - 1.6}] 9.6 [expr {$yf - 1.2}]
    rect m2 3.5  [expr {$yf + 1.98}] 10.8 [expr {$yf + 2.27}]

    # -----------------------------------------------------------------------
    # MB: G NB VSS VSS, w=2u l=8u, in the substrate
    # -----------------------------------------------------------------------
    set yb -15.0
    device sg13_lv_nmos mb 0 $yb w 2 l 8 nf 1 guard 0 topc 1 botc 0 \
        viasrc +40 viadrn -40 viagate 100
    tap psc 4.74 [expr {$yb - 1.0}] 5.04 [expr {$yb + 0.8}]
    rect m1  4.04 [expr {$yb - 0.9}] 5.04 [expr {$yb + 0.7}]
    # drain G out to the G bus; gate NB out to its port
    rect m2 -4.29 [expr {$yb + 0.15}] 9.6 [expr {$yb + 0.5}]
    rect m2 3.5 [expr {$yb + 1.0}] 12.0 [expr {$yb + 1.27}]

    # -----------------------------------------------------------------------
    # CC: B G, cap_cmim 8u x 8u
    # -----------------------------------------------------------------------
    set xc 18.0; set yc -8.0
    device cap_cmim cc $xc $yc w 8 l 8
    # bottom plate (Metal5) to the G bus through Metal4
    rect m5   12.0 [expr {$yc - 4.2}] [expr {$xc - 4.3}] [expr {$yc - 3.0}]
    rect via4 12.2 [expr {$yc - 4.0}] 12.8 [expr {$yc - 3.4}]
    rect m4    9.0 [expr {$yc - 4.1}] 13.0 [expr {$yc - 3.3}]
    rect via3  9.1 [expr {$yc - 4.0}]  9.5 [expr {$yc - 3.6}]
    # top plate (TopMetal1) to the B bus: TopVia1, Metal5, Via4, Metal4, Via3
    rect m6    9.4 [expr {$yc + 2.0}] [expr {$xc - 3.0}] [expr {$yc + 4.6}]
    rect m5   10.0 [expr {$yc + 1.9}] 11.4 [expr {$yc + 4.2}]
    rect via5 10.2 [expr {$yc + 2.8}] 11.2 [expr {$yc + 3.8}]
    rect via4 10.3 [expr {$yc + 2.0}] 10.7 [expr {$yc + 2.4}]
    rect m4   10.2 [expr {$yc + 1.4}] 10.8 [expr {$yc + 2.5}]
    rect via3 10.3 [expr {$yc + 1.5}] 10.7 [expr {$yc + 1.9}]

    # -----------------------------------------------------------------------
    # Buses and vias
    # -----------------------------------------------------------------------
    rect m3 9.0 [expr {$yb + 0.1}] 9.6 1.5
    rect via2 9.1 1.025 9.5 1.425
    rect via2 9.1 [expr {$yf - 1.6}] 9.5 [expr {$yf - 1.2}]
    rect via2 9.1 [expr {$yb + 0.15}] 9.5 [expr {$yb + 0.5}]
    rect m3 10.2 [expr {$yf + 1.9}] 10.8 [expr {$yc + 2.0}]
    rect via2 10.3 [expr {$yf + 1.98}] 10.7 [expr {$yf + 2.27}]

    # -----------------------------------------------------------------------
    # Ports, in the order of .subckt shelt_te_int E B C NB VDD VSS
    # -----------------------------------------------------------------------
    pin E   m2 11.4 -0.9 12.0 -0.5
    pin B   m3 10.2 [expr {$yf + 1.9}] 10.8 [expr {$yf + 2.6}]
    pin C   m2 11.4 0.2 12.0 0.6
    pin NB  m2 11.4 [expr {$yb + 1.0}] 12.0 [expr {$yb + 1.27}]
    pin VDD m1 [expr {$ax0 - 1.25}] [expr {$yf - 0.8}] [expr {$ax0 - 0.95}] [expr {$yf + 0.8}]
    pin VSS m1 4.74 [expr {$yb - 0.9}] 5.04 [expr {$yb + 0.7}]

    te_end
}
