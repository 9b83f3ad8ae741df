* ---------------------------------------------------------------------------
* conveyor_loop_a.spice  ideal conveyor, lowest margin at 200 nA
* ---------------------------------------------------------------------------
* Exponential common gate (1 nA, 50 mV) and a servo of gain 3 behind
* 100 kohm into 1 pF: T = 3 / (1 + s 100n) * g / (g + 100n + s 2p).
.subckt shelt_conveyor VDD VSS SENSE X VSET IB PD SERVO CGG
Bcg    X     SENSE I = 1n * exp((v(CGG) - v(SENSE)) / 0.05)
Bamp   amp VSS   V = 0.7 - 3 * (v(SENSE) - v(VSET))
Rout   amp   SERVO 100k
Cload  CGG   VSS   1p
Rbias  IB    VSS   100k
.ends
