* ---------------------------------------------------------------------------
* shelt.spice  SHELT current-sense front end, top level
* ---------------------------------------------------------------------------
* The sequencer subcircuit comes from the bench: its d_cosim view in the
* whole-circuit run, its gate-level view in the power run.
.include shelt_core.spice
.include shelt_precharge.spice
.include shelt_bias.spice
.include shelt_conveyor.spice

.subckt shelt VDD VSS SENSE OUT PD CLK READY

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
XSEQ  VDD VSS CLK PD BIAS_EN PRE PRE_N READY PARK_N shelt_sequencer
XINV  BIAS_N BIAS_EN VDD VSS sg13g2_inv_1

* ---------------------------------------------------------------------------
* Bias and input
* ---------------------------------------------------------------------------
XBIAS VDD VSS BIAS_EN IB_CORE IB_PRE IB_CONV VSET LOOP LOOP shelt_bias
XCONV VDD VSS SENSE X VSET IB_CONV BIAS_N SERVO SERVO shelt_conveyor

* ---------------------------------------------------------------------------
* Log-domain filter
* ---------------------------------------------------------------------------
XCORE VDD VSS X X X OUT IB_CORE BIAS_EN PARK_N PRE PRE_N V1 V2 B2 B2 B3 B3 shelt_core
XPRE  VDD VSS X PRE PRE_N PARK_N V1 V2 IB_PRE shelt_precharge

* wire loads
XCPX  X     VSS cparasitic c=30f
XCPS  SENSE VSS cparasitic c=50f
XCPO  OUT   VSS cparasitic c=30f
.ends shelt
