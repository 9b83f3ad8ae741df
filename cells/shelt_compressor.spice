* ---------------------------------------------------------------------------
* shelt_compressor.spice  log compressor, one diode-connected element
* ---------------------------------------------------------------------------
* X and XB are joined by the parent; the loop bench opens the diode there.
.subckt shelt_compressor VDD VSS X XB NB PB EN

* log element from VDD, C on X and B on XB
XTE   VDD XB  X   NB  PB  EN  VDD VDD VSS shelt_te

* power-down: EN low ties X to VDD, so the input current keeps flowing
* through the common gate while the element is unbiased, and the integrator
* element that reads X stays off
XMPX  X   EN  VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.4p as=1.4p pd=8.7u ps=8.7u
.ends shelt_compressor
