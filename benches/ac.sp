* ac.sp  closed-loop response of the whole front end at 200 nA to 30 uA
.include ../cells/shelt.spice
.include include/seq_ready.spice
.option method=gear reltol=1e-4

Vdd   vdd  0    {vdd}
VPD   pdin 0    0
RPD   pdin pd   1k
VCLK  clkin 0   0
RCLK  clkin clk 100
ISRC  sense 0   dc 1u ac 1
RSRC  sense 0   10meg
CSRC  sense 0   2p
COUT  out  0    1p
XDUT  vdd  0    sense out pd clk ready shelt

* Newton's first guess near the working state of the core; the latch bench
* shows that the core has no other stable state to be steered away from.
.nodeset v(xdut.x)={vdd-0.35} v(xdut.v1)={vdd-0.3} v(xdut.v2)={vdd-0.3} v(xdut.b2)={vdd-0.35} v(xdut.b3)={vdd-0.35}

.control
set num_threads=1
set wr_singlescale
foreach cur 200n 1u 3u 10u 30u
  alter ISRC dc = $cur
  op
  ac dec 50 1e4 3e7
  let response = v(out)
  wrdata ac_{$cur}.dat response
  destroy all
end
.endc
.end
