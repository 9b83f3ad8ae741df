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

.control
set num_threads=1

* operating point, with a settled 100 us transient from zero as the last
* resort (doc/failures/dc_operating_point.md)
optran 1 1 1 100n 100u 0
set wr_singlescale

* each ac solves its own operating point
foreach cur 200n 1u 3u 10u 30u
  alter ISRC dc = $cur
  ac dec 50 1e4 3e7
  let response = v(out)
  wrdata ac_{$cur}.dat response
  destroy all
end
.endc
.end
