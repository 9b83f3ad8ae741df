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
* The input is swept in 18 steps of at most 5 / 3 in current; the sweep
* variable VSEL picks the k-th current of the list (k from 0).
VSEL  sel  0    0
BSRC  sense 0   I = pwl(v(sel), 0,100n, 1,150n, 2,200n, 3,300n, 4,500n, 5,700n, 6,1u, 7,1.5u, 8,2u, 9,3u, 10,5u, 11,7u, 12,10u, 13,15u, 14,20u, 15,30u, 16,40u, 17,50u)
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

* One sweep, so each point starts from its neighbour's solution;
* independent operating points at each current could leave Newton's method
* and land on a non-solution at the slow corner. The source's own current
* is read back at each point that is judged.
save all @bsrc[i]
dc VSEL 0 17 1
let rload = v(rref) / 100u
let isrc_set = @bsrc[i]
if length(rload) <> 18
  echo "dc sweep incomplete"
  quit 1
end
set currents = ( 200n 500n 1u 3u 10u 20u 30u 50u )
set points   = ( 2    4    6  9  12  14  15  17  )
foreach index 1 2 3 4 5 6 7 8
  let k = $points[$index]
  let iset = isrc_set[k]
  if abs(iset / $currents[$index] - 1) > 1e-6
    echo "sweep point $&k is not $currents[$index]"
    quit 1
  end
  let iin = iset + v(sense)[k] / 10e6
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
