# ---------------------------------------------------------------------------
# shelt_load.tcl  layout of the output load
# ---------------------------------------------------------------------------
# Draws shelt_load (cells/shelt_load.spice) and writes build/layout/
# shelt_load.mag and .gds. Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/shelt_load.tcl
#
# Plan: MS, the power-down switch, in one row at the top; RL, the straight
# rppd from the kit's KLayout PCell (layout/rppd_pcell.py), standing under
# it; a channel of Metal3 buses on the right, one a net, each port its bus.

source [file join [file dirname [info script]] te_common.tcl]
te_run {
    te_begin shelt_load

    # device sizes (cells/shelt_load.spice); MS: per-finger w, l, fingers
    #          w     l      nf / b
    set MS  {  5     0.13   4 }
    set RL  {  2u    33.5u  0 }

    set x0 4.0
    foreach net {A R EN VSS} {
        bus_at $net $x0
        set x0 [expr {$x0 + 1.2}]
    }

    # MS: R EN VSS VSS
    set r [mos sg13_lv_nmos ms 0 0.0 {*}$MS R EN VSS VSS]

    # RL: A R (body on the substrate, VSS); its ends on Metal1 at the bottom
    # (y -0.43..-0.13) and the top (l + 0.13..l + 0.43) of its cell
    lassign $RL w l b
    set length [string trimright $l u]
    exec klayout -b -r [file join $te_root layout rppd_pcell.py] -rd w=$w -rd l=$l -rd b=$b \
        -rd cell=shelt_load_rl -rd gds=shelt_load_rl.gds >@ stdout 2>@ stderr
    gds readonly true
    gds read shelt_load_rl.gds
    gds readonly false
    load $te_top
    set yr [expr {[lindex $r 1] - 2.0 - $length - 0.61}]
    box values 0 0 0 0
    getcell shelt_load_rl
    identify rl
    puts "RL origin (0.5, $yr) local bbox [place_at rl 0.5 $yr]"
    foreach {net y0 y1} [list R [expr {$yr - 0.45}] [expr {$yr - 0.11}] \
                              A [expr {$yr + $length + 0.11}] [expr {$yr + $length + 0.45}]] {
        rect via1 1.3 $y0 1.7 $y1
        to_bus $net 1.2 $y0 $y1
    }

    draw_buses

    # Ports, in the order of .subckt shelt_load A VSS EN
    foreach net {A VSS EN} {
        lassign [bus_span $net] bx lo hi
        pin $net m3 $bx [expr {$lo - 0.1}] [expr {$bx + 0.6}] [expr {$hi + 0.1}]
    }

    te_end
}
