* ---------------------------------------------------------------------------
* conveyor_pd_held.spice  ideal conveyor holding SENSE near 0.45 V
* ---------------------------------------------------------------------------
* The common gate passes I = 1 uA exp((0.45 V - SENSE) / 1 mV), 148 uA at most,
* and 4 Mohm loads the supply.
.subckt shelt_conveyor VDD VSS SENSE X VSET IB PD SERVO CGG
Bcg    X     SENSE I = 1u * exp(min((0.45 - v(SENSE)) / 0.001, 5))
Rload  VDD   VSS   4meg
Rbias  IB    VSS   100k
.ends
