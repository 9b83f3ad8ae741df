* ---------------------------------------------------------------------------
* conveyor_loop_b.spice  ideal conveyor, lowest margin at 50 uA
* ---------------------------------------------------------------------------
* As conveyor_loop_a.spice with the servo pole at 5e8 rad/s, near the sense
* pole at 50 uA: T = 3 / (1 + s 2n) * g / (g + 100n + s 2p).
.subckt shelt_conveyor VDD VSS SENSE X VSET IB PD SERVO CGG
Bcg    X     SENSE I = 1n * exp((v(CGG) - v(SENSE)) / 0.05)
Bamp   amp VSS   V = 0.7 - 3 * (v(SENSE) - v(VSET))
Rout   amp   SERVO 2k
Cload  CGG   VSS   1p
Rbias  IB    VSS   100k
.ends
