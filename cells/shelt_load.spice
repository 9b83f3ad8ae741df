* ---------------------------------------------------------------------------
* shelt_load.spice  output load, 5 kohm rppd
* ---------------------------------------------------------------------------
.subckt shelt_load A VSS

* 0.5 V at 100 uA; 2u wide for matching and current density
XRL   A   VSS VSS rppd w=2u l=38.5u b=0
.ends shelt_load
