* ---------------------------------------------------------------------------
* conveyor_ac_fixed.spice  ideal common gate with its gate held at 0.9 V
* ---------------------------------------------------------------------------
* The transfer to X is g / (g + 100 nS + s 2 pF) with g = I / 50 mV.
.subckt shelt_conveyor VDD VSS SENSE X VSET IB PD SERVO CGG
Bcg    X     SENSE I = 1n * exp((v(CGG) - v(SENSE)) / 0.05)
Vgate  SERVO VSS   0.9
Rbias  IB    VSS   100k
.ends
