* ---------------------------------------------------------------------------
* shelt_expander.spice  exponential expander, feedback element and load
* ---------------------------------------------------------------------------
* Four log elements give IOUT = 4 x the state current, which makes the
* overall gain 2 against the filter's DC gain of 1/2. A fifth element
* returns the state current to X as the filter's negative feedback.
.subckt shelt_expander VDD VSS IN OUT FB NB PB EN

* output elements, separate instances for their own mismatch
XTE1  VDD IN  OUT NB  PB  EN  EN  VDD VSS shelt_te
XTE2  VDD IN  OUT NB  PB  EN  EN  VDD VSS shelt_te
XTE3  VDD IN  OUT NB  PB  EN  EN  VDD VSS shelt_te
XTE4  VDD IN  OUT NB  PB  EN  EN  VDD VSS shelt_te

* feedback element into X
XTF   VDD IN  FB  NB  PB  EN  EN  VDD VSS shelt_te

* load
XRL   OUT VSS EN shelt_load

* wire loads
XCPO  OUT VSS cparasitic c=50f
XCPI  IN  VSS cparasitic c=10f
XCPF  FB  VSS cparasitic c=10f
.ends shelt_expander
