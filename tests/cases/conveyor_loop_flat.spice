* ---------------------------------------------------------------------------
* conveyor_loop_flat.spice  ideal conveyor whose loop gain stays below one
* ---------------------------------------------------------------------------
.subckt shelt_conveyor VDD VSS SENSE X VSET IB PD SERVO CGG
Bcg    X     SENSE I = 1n * exp((v(CGG) - v(SENSE)) / 0.05)
Bamp   amp VSS   V = 0.7 - 0.5 * (v(SENSE) - v(VSET))
Rout   amp   SERVO 100k
Cload  CGG   VSS   1p
Rbias  IB    VSS   100k
.ends
