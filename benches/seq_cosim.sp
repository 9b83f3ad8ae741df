SHELT sequencer, d_cosim view
* ---------------------------------------------------------------------------
* seq_cosim.sp  wake-up time of the d_cosim sequencer
* ---------------------------------------------------------------------------
.include ../cells/shelt_sequencer_cosim.spice

* Supply and inputs
VDD  vdd    0 {vdd}
VCLK clk_in 0 pulse(0 {vdd} 25n 1n 1n 49n 100n)
RCLK clk_in clk 100
CCLK clk    0 50f
VPD  pd_in  0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
RPD  pd_in  pd  100
CPD  pd     0 50f

* Sequencer and loads
XSEQ   vdd 0 clk pd bias_en pre pre_n ready park_n shelt_sequencer
CBIAS  bias_en 0 50f
CPRE   pre     0 50f
CPRE_N pre_n   0 50f
CREADY ready   0 50f

.csparam half_vdd={vdd/2}

.control
set num_threads=1
save v(ready) v(bias_en)
tran 1n 6u

* Wake-up time
* READY must rise once, after PD falls, and BIAS_EN must be low before then.
meas tran bias_early max v(bias_en) from=0.1u to=1u
meas tran ready_at when v(ready)=half_vdd rise=1
if ready_at > 1u and bias_early < 0.1
  let ready_us = (ready_at - 1u) * 1e6
  echo "ready_us = $&ready_us"
else
  echo "no valid wake-up: READY or BIAS_EN moved before PD fell"
end
.endc
.end
