* latch.sp  recovery of the whole front end from the starved-compressor state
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

* Start state: X at VDD, so the compressor carries nothing, both states
* low and the expander input pulled down, so the feedback element is hard
* on. The operating point is solved with these nodes held, then released.
.ic v(xdut.x)={vdd} v(xdut.v1)={vdd-0.6} v(xdut.v2)={vdd-0.6} v(xdut.b2)={vdd-0.7} v(xdut.b3)={vdd-0.7}

.control
set num_threads=1
let worst = 0
foreach isrc 200n 1u 50u
  alter ISRC dc = $isrc
  tran 5n 15u
  let last = length(time) - 1
  let rload = v(rref)[last] / 100u
  let iin = $isrc + 0.4 / 10e6
  let iend = v(out)[last] / rload
  let transfer = 100 * abs(iend / (2 * iin) - 1)
  echo "latch_err_pct = $&transfer"
  if transfer > worst
    let worst = transfer
  end
  destroy all
end
echo "latch_worst_pct = $&worst"
.endc
.end
