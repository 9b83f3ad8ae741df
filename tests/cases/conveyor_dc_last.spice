* ---------------------------------------------------------------------------
* conveyor_dc_last.spice  ideal conveyor, largest errors at 50 uA
* ---------------------------------------------------------------------------
* Servo of gain 20 around 0.75 V, 1 nA pulled from X, 2 Mohm on the supply.
.subckt shelt_conveyor VDD VSS SENSE X VSET IB PD SERVO CGG
Bcg    X     SENSE I = 1n * exp((v(CGG) - v(SENSE)) / 0.05)
Bamp   SERVO VSS   V = 0.75 - 20 * (v(SENSE) - v(VSET))
Ileak  X     VSS   1n
Rload  VDD   VSS   2meg
Rbias  IB    VSS   100k
.ends
