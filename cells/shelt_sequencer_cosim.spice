* ---------------------------------------------------------------------------
* shelt_sequencer_cosim.spice  sequencer RTL in d_cosim, kit output cells
* ---------------------------------------------------------------------------
.subckt shelt_sequencer VDD VSS CLK PD BIAS_EN PRE PRE_N READY PARK_N

* Input bridges
AIN [%vd(CLK VSS) %vd(PD VSS)] [clk_d pd_d] seq_in

* RTL
* The compiled RTL comes from make seq-vvp. The sign-off tool replaces $ROOT
* with the project's root and links the file into each run folder.
ASEQ [clk_d pd_d] [bias_en_d pre_d ready_d park_d] seq_rtl

* Output bridges
AOUT [bias_en_d pre_d ready_d park_d] [%vd(bias_en_a VSS) %vd(pre_a VSS) %vd(ready_a VSS) %vd(park_a VSS)] seq_out

* Output cells
XBIAS  BIAS_EN bias_en_a VDD VSS sg13g2_buf_2    $ bias block enable gates
XPRE   PRE     pre_a     VDD VSS sg13g2_buf_2    $ precharge switches on C1 and C2
XPRE_N PRE_N   pre_a     VDD VSS sg13g2_inv_1    $ complementary switch gates
XREADY READY   ready_a   VDD VSS sg13g2_buf_4    $ leaves the IP at the READY pin
XPARK  PARK_N  park_a    VDD VSS sg13g2_inv_1    $ parking switches on C1 and C2

* Wire loads
XCP1 bias_en_a VSS cparasitic c=2f
XCP2 pre_a     VSS cparasitic c=3f
XCP3 ready_a   VSS cparasitic c=2f
XCP4 park_a    VSS cparasitic c=2f

* Bridge models
* The input threshold is one level, half the 1.2 V supply, because an edge
* passing through an unknown band would reach Icarus as two clock edges. The
* output edges of 100 ps are those of a kit gate into a light load, so the
* output cells draw their real crossover current, and an unknown output
* shows as half the supply.
.model seq_in  adc_bridge in_low=0.6 in_high=0.6 rise_delay=50p fall_delay=50p
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/shelt_sequencer.vvp"] delay=200p
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends shelt_sequencer
