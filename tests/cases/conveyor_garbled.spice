* ---------------------------------------------------------------------------
* conveyor_garbled.spice  a conveyor file cut short, with no subcircuit end
* ---------------------------------------------------------------------------
.subckt shelt_conveyor VDD VSS SENSE X VSET IB PD SERVO CGG
Bcg    X     SENSE I = 1n * exp((v(CGG) - v(SENSE)) / 0.05
