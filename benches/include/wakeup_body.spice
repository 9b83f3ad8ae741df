* ---------------------------------------------------------------------------
* wakeup_body.spice  wake-up of the whole front end at the current iwake
* ---------------------------------------------------------------------------
.include ../../cells/shelt.spice
.include ../../cells/shelt_sequencer_cosim.spice
.option method=gear reltol=1e-4

* power-up with PD high, PD falls at 3 us, no tone
Vdd   vdd  0    pwl(0 0 1u {vdd})
VCLK  clkin 0   pulse(0 {vdd} 50n 1n 1n 49n 100n)
RCLK  clkin clk 100
CCLK  clk  0    50f
VPD   pdin 0    pwl(0 0 1u {vdd} 3u {vdd} 3.002u 0)
RPD   pdin pd   1k
CPD   pd   0    50f
ISRC  sense 0   {iwake}
RSRC  sense 0   10meg
CSRC  sense 0   2p
COUT  out  0    1p
XDUT  vdd  0    sense out pd clk ready shelt
IREF  0    rref 100u
XREF  rref 0    vdd shelt_load

.control
set num_threads=1
tran 2n 16u 0 5n uic
meas tran rload find v(rref) at=10u
let iout = v(out) / (rload / 100u)
let pd_level = v(pd) / v(vdd)
let ready_level = v(ready) / v(vdd)
meas tran tpd when pd_level = 0.5 fall=1
meas tran trdy when ready_level = 0.5 rise=1
meas tran iready find iout when ready_level = 0.5 rise=1
meas tran ifinal avg iout from=14u to=16u
let wake_ready_us = (trdy - tpd) * 1e6
let wake_settle_pct = 100 * abs(iready / ifinal - 1)
echo "wake_ready_us = $&wake_ready_us"
echo "wake_settle_pct = $&wake_settle_pct"
.endc
.end
