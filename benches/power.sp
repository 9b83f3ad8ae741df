* power.sp  supply current at 10 uA and in power-down with the clock running
.include ../cells/shelt.spice
.include ../build/seq/shelt_sequencer_routed.spice
.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Supply, clock, power-down and source
* ---------------------------------------------------------------------------
* The sequencer is its routed netlist of kit cells, simulated as
* transistors on the same VDD, so its clock and leakage current count. The
* clock comes through 1 kohm, about a kit buffer's output resistance: with
* 100 ohm into 50 fF the transient stopped with too small a timestep on
* rising clock edges.
* The run starts from the power-down operating point. PD stays high for
* 1 us with the clock running (its current is averaged over the last three
* cycles), then falls; READY rises near 5.85 us, and the current in
* operation is averaged over the ten cycles from 6.5 us.
Vdd   vdd  0    {vdd}
VCLK  clkin 0   pulse(0 {vdd} 50n 1n 1n 49n 100n)
RCLK  clkin clk 1k
CCLK  clk  0    50f
VPD   pdin 0    pwl(0 {vdd} 1u {vdd} 1.002u 0)
RPD   pdin pd   1k
CPD   pd   0    50f
ISRC  src  0    10u
RSRC  src  0    10meg
CSRC  src  0    2p
VSNS  sense src 0
COUT  out  0    1p
XDUT  vdd  0    sense out pd clk ready shelt

.control
set num_threads=1
tran 2n 7.5u 0 5n
let ivdd = -i(Vdd)
let iin = i(VSNS)
let icore = ivdd - iin
meas tran ipd avg icore from=0.7u to=1u
meas tran ion avg icore from=6.5u to=7.5u
let ipd_ua = ipd * 1e6
let idd_ua = ion * 1e6
echo "ipd_ua = $&ipd_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
