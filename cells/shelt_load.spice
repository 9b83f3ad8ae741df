* ---------------------------------------------------------------------------
* shelt_load.spice  output load, 4.4 kohm rppd
* ---------------------------------------------------------------------------
.subckt shelt_load A VSS EN

* 0.44 V at 100 uA, so OUT stays under 0.5 V with the resistor at its
* high corner and hot; 2u wide for matching and current density
XRL   A   R   VSS rppd w=2u l=33.5u b=0

* EN low opens the load in power-down, so the expander's output devices
* sit with no drain voltage and do not leak; 4 mV at 100 uA when closed
XMS   R   EN  VSS VSS sg13_lv_nmos w=20u ng=4 l=0.13u ad=3.4p as=3.4p pd=22u ps=22u
.ends shelt_load
