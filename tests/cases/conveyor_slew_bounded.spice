* ---------------------------------------------------------------------------
* conveyor_slew_bounded.spice  ideal servo whose output current is 1 uA at most
* ---------------------------------------------------------------------------
* The output current 1 uA tanh(error / 10 mV) into 0.5 pF slews at 2 V/us.
.subckt shelt_conveyor VDD VSS SENSE X VSET IB PD SERVO CGG
Bcg    X     SENSE I = 1n * exp((v(CGG) - v(SENSE)) / 0.05)
Bamp   VSS   SERVO I = 1u * tanh((v(VSET) - v(SENSE)) / 0.01)
Cload  SERVO VSS   0.5p
Rhold  SERVO VSS   1g
Rbias  IB    VSS   100k
.ends
