* ---------------------------------------------------------------------------
* shelt_compressor.spice  log compressor, one diode-connected element
* ---------------------------------------------------------------------------
* X and XB are joined by the parent; the loop bench opens the diode there.
.subckt shelt_compressor VDD VSS X XB NB PB EN

* log element from VDD, C on X and B on XB
XTE   VDD XB  X   NB  PB  EN  VDD VDD VSS shelt_te

* wire loads
XCPX  X   VSS cparasitic c=20f
XCPB  XB  VSS cparasitic c=5f
.ends shelt_compressor
