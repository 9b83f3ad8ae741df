* dc.sp  DC transfer, sense node and headroom margins of the whole front end
.include ../cells/shelt.spice
.include include/seq_ready.spice
.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supply, control pins and source
* ---------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
VPD   pdin 0    0
RPD   pdin pd   1k
VCLK  clkin 0   0
RCLK  clkin clk 100
ISRC  sense 0   1u
RSRC  sense 0   10meg
CSRC  sense 0   2p
COUT  out  0    1p
XDUT  vdd  0    sense out pd clk ready shelt

* reference copy of the load, to turn OUT back into a current
IREF  0    rref 100u
XREF  rref 0    vdd shelt_load

.control
set num_threads=1

* operating point, with a settled 100 us transient from zero as the last
* resort (doc/failures/dc_operating_point.md)
optran 1 1 1 100n 100u 0

* One sweep in 100 nA steps, so each point starts from its neighbour's
* solution; independent operating points at each current could leave
* Newton's method and land on a non-solution at the slow corner.
dc ISRC 100n 50u 100n
let rload = v(rref) / 100u
if length(rload) <> 500
  echo "dc sweep incomplete"
  quit 1
end
foreach isrc 200n 500n 1u 3u 10u 20u 30u 50u
  let k = floor($isrc / 100n - 0.5)
  let iin = $isrc + 0.4 / 10e6
  let iout = v(out)[k] / rload[k]
  let transfer = 100 * abs(iout / (2 * iin) - 1)
  let sense_mv = 1000 * abs(v(sense)[k] - 0.4)
  let xmargin = 1000 * (v(xdut.x)[k] - 0.55)
  let v1margin = 1000 * (v(vdd)[k] - v(xdut.v1)[k] - 0.15)
  let v2margin = 1000 * (v(vdd)[k] - v(xdut.v2)[k] - 0.15)
  let outmargin = 1000 * (0.5 - v(out)[k])
  let cgg = v(xdut.servo)[k]
  echo "transfer_err_pct = $&transfer"
  echo "sense_err_mv = $&sense_mv"
  echo "x_margin_mv = $&xmargin"
  echo "v1_margin_mv = $&v1margin"
  echo "v2_margin_mv = $&v2margin"
  echo "out_margin_mv = $&outmargin"
  echo "cgg_v = $&cgg"
end
.endc
.end
