* ---------------------------------------------------------------------------
* conveyor_loop_positive.spice  ideal conveyor with the servo sign swapped
* ---------------------------------------------------------------------------
* The operating point exists, but the loop gain at 10 Hz is about -3.
.subckt shelt_conveyor VDD VSS SENSE X VSET IB PD SERVO CGG
Bcg    X     SENSE I = 1n * exp((v(CGG) - v(SENSE)) / 0.05)
Bamp   amp VSS   V = 0.7 + 3 * (v(SENSE) - v(VSET))
Rout   amp   SERVO 100k
Cload  CGG   VSS   1p
Rbias  IB    VSS   100k
.ends
