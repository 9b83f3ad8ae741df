* whole.sp  wake-up and 100 kHz gain of the whole circuit with its sequencer
.include ../cells/shelt.spice
.include ../cells/shelt_sequencer_cosim.spice
.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supply, clock, power-down and source
* ---------------------------------------------------------------------------
* PD falls at 1 us with 10 uA flowing; the 100 kHz, 50% tone starts at
* 12 us, well after READY, and four periods follow.
Vdd   vdd  0    {vdd}
VCLK  clkin 0   pulse(0 {vdd} 50n 1n 1n 49n 100n)
RCLK  clkin clk 100
VPD   pdin 0    pwl(0 {vdd} 1u {vdd} 1.002u 0)
RPD   pdin pd   1k
ISRC  sense 0   sin(10u 5u 100k 12u)
RSRC  sense 0   10meg
CSRC  sense 0   2p
COUT  out  0    1p
XDUT  vdd  0    sense out pd clk ready shelt

* reference copy of the load, to turn OUT back into a current
IREF  0    rref 100u
XREF  rref 0    shelt_load

.control
set num_threads=1
set wr_singlescale
op
let rload = v(rref) / 100u
tran 2n 52u 0 5n
let iout = v(out) / rload[0]

meas tran tpd when v(pd) = {vdd / 2} fall=1
meas tran trdy when v(ready) = {vdd / 2} rise=1
let ready_us = (trdy - tpd) * 1e6
meas tran ifinal avg iout from=10u to=12u
meas tran iready find iout at=trdy
let settle = 100 * abs(iready / ifinal - 1)
echo "ready_us = $&ready_us"
echo "settle_err_pct = $&settle"
echo "iout_final_ua = $&{ifinal * 1e6}"
wrdata whole_iout.dat iout
.endc
.end
