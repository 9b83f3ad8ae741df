* ---------------------------------------------------------------------------
* seq_ready.spice  sequencer held in READY, for DC, AC and noise benches
* ---------------------------------------------------------------------------
* The logic is static in these analyses, so its outputs are kit tie cells
* at the levels of the READY state; the clock and PD inputs are unused.
.subckt shelt_sequencer VDD VSS CLK PD BIAS_EN PRE PRE_N READY PARK_N
XBIAS BIAS_EN VDD VSS sg13g2_tiehi
XPRE  PRE     VDD VSS sg13g2_tielo
XPREN PRE_N   VDD VSS sg13g2_tiehi
XRDY  READY   VDD VSS sg13g2_tiehi
XPARK PARK_N  VDD VSS sg13g2_tiehi
.ends shelt_sequencer
