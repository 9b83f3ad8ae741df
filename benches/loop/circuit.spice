* ---------------------------------------------------------------------------
* circuit.spice  front end with every loop split at its port pair
* ---------------------------------------------------------------------------
* The front end as in the top cell. Each pair carries a series voltage
* injector and a shunt current injector (both zero at DC); the loop gain is
* combined from the two injections.
Vdd   vdd  0    {vdd}
VCLK  clk  0    0
VPD   pd   0    0
XSEQ  vdd  0    clk pd bias_en pre pre_n ready park_n shelt_sequencer
XINV  bias_n bias_en vdd 0 sg13g2_inv_1
XBIAS vdd  0    bias_en ib_core ib_pre ib_conv vset loopa loopb shelt_bias
XCONV vdd  0    sense x vset ib_conv bias_n servo cgg shelt_conveyor
XCORE vdd  0    x xb fb out ib_core bias_en park_n pre pre_n v1 v2 b2 b2f b3 b3f shelt_core
XPRE  vdd  0    x pre pre_n park_n v1 v2 ib_pre shelt_precharge

ISRC  sense 0   {isrc}
RSRC  sense 0   10meg
CSRC  sense 0   2p
COUT  out  0    1p

* injector pairs: voltage from the driving side A to the driven side B,
* current into B
VIbia loopb loopa dc 0 ac 0
IIbia 0     loopb dc 0 ac 0
VIsrv cgg   servo dc 0 ac 0
IIsrv 0     cgg   dc 0 ac 0
VIcmp xb    x     dc 0 ac 0
IIcmp 0     xb    dc 0 ac 0
VIfb   fb    x     dc 0 ac 0
IIfb   0     fb    dc 0 ac 0
VIs1   b2    b2f   dc 0 ac 0
IIs1   0     b2    dc 0 ac 0
VIs2   b3    b3f   dc 0 ac 0
IIs2   0     b3    dc 0 ac 0
