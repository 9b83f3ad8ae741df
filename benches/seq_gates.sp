SHELT sequencer, routed netlist
* ---------------------------------------------------------------------------
* seq_gates.sp  wake-up time and supply current, routed netlist
* ---------------------------------------------------------------------------
.include ../build/seq/shelt_sequencer_routed.spice

* Supply and inputs
* The clock is driven through 1 kohm, about the output resistance of a kit
* buffer. Through 100 ohm into 50 fF the clock node's 5 ps time constant
* stopped the transient with "timestep too small" at node clk on a rising
* edge, and a deck of one gate and three flip-flops on that clock did so too.
VDD  vdd    0 {vdd}
VIDD vdd    vdd_seq 0
VCLK clk_in 0 pulse(0 {vdd} 25n 1n 1n 49n 100n)
RCLK clk_in clk 1k
CCLK clk    0 50f
VPD  pd_in  0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
RPD  pd_in  pd  100
CPD  pd     0 50f

* Sequencer and loads
XSEQ   vdd_seq 0 clk pd bias_en pre pre_n ready park_n shelt_sequencer
CBIAS  bias_en 0 50f
CPRE   pre     0 50f
CPRE_N pre_n   0 50f
CREADY ready   0 50f

* Supply charge
* The supply current is integrated on a capacitor by the solver itself, so
* the averages below keep every charge spike that the time points straddle.
FQ 0 charge VIDD 1
CQ charge 0 1p
.ic v(charge)=0

.csparam half_vdd={vdd/2}

.control
set num_threads=1
save v(ready) v(bias_en) v(charge) i(VIDD)
tran 5n 6.5u

* Wake-up time
meas tran bias_early max v(bias_en) from=0.1u to=1u
meas tran ready_at when v(ready)=half_vdd rise=1
if ready_at > 1u and bias_early < 0.1
  let ready_us = (ready_at - 1u) * 1e6
  echo "ready_us = $&ready_us"
else
  echo "no valid wake-up: READY or BIAS_EN moved before PD fell"
end

* Supply current
* Both windows hold whole clock cycles: six with PD high after the start-up
* transient, ten in READY.
meas tran q_off_start find v(charge) at=0.3u
meas tran q_off_end   find v(charge) at=0.9u
meas tran q_on_start  find v(charge) at=5.5u
meas tran q_on_end    find v(charge) at=6.5u
let idd_off_ua = (q_off_end - q_off_start) * 1e-12 / 0.6e-6 * 1e6
let idd_on_ua  = (q_on_end - q_on_start) * 1e-12 / 1e-6 * 1e6
echo "idd_off_ua = $&idd_off_ua"
echo "idd_on_ua = $&idd_on_ua"
.endc
.end
