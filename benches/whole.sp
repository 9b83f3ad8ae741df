* whole.sp  wake-up and 100 kHz gain of the whole circuit with its sequencer
.include ../cells/shelt.spice
.include ../cells/shelt_sequencer_cosim.spice
.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supply, clock, power-down and source
* ---------------------------------------------------------------------------
* VDD ramps up in 1 us with PD high, PD falls at 3 us with 10 uA flowing,
* and the 100 kHz, 50% tone starts at 14 us, well after READY; the period
* from 16 us is fitted, after the filter's onset has decayed. The run starts
* from zero (uic), as a power-up does.
Vdd   vdd  0    pwl(0 0 1u {vdd})
VCLK  clkin 0   pulse(0 {vdd} 50n 1n 1n 49n 100n)
RCLK  clkin clk 100
CCLK  clk  0    50f
VPD   pdin 0    pwl(0 0 1u {vdd} 3u {vdd} 3.002u 0)
RPD   pdin pd   1k
CPD   pd   0    50f
ISRC  sense 0   sin(10u 5u 100k 14u)
RSRC  sense 0   10meg
CSRC  sense 0   2p
COUT  out  0    1p
XDUT  vdd  0    sense out pd clk ready shelt

* reference copy of the load, to turn OUT back into a current
IREF  0    rref 100u
XREF  rref 0    vdd shelt_load

.control
set num_threads=1
set wr_singlescale
tran 2n 26u 0 5n uic
meas tran rload find v(rref) at=10u
let rload = rload / 100u
let iout = v(out) / rload

let pd_level = v(pd) / v(vdd)
let ready_level = v(ready) / v(vdd)
meas tran tpd when pd_level = 0.5 fall=1
meas tran trdy when ready_level = 0.5 rise=1
meas tran iready find iout when ready_level = 0.5 rise=1
meas tran ifinal avg iout from=12u to=14u
let ready_us = (trdy - tpd) * 1e6
let settle = 100 * abs(iready / ifinal - 1)
let final_ua = ifinal * 1e6
echo "ready_us = $&ready_us"
echo "settle_err_pct = $&settle"
echo "iout_final_ua = $&final_ua"
wrdata whole_iout.dat iout

* bias lines of the core and the replica, for their settling times
set wr_vecnames
wrdata whole_lines.dat v(xdut.xcore.nb) v(xdut.xcore.pb) v(xdut.xcore.ns) v(xdut.xcore.nc) v(xdut.xpre.pbp)
.endc
.end
