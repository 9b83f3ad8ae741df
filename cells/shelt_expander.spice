* ---------------------------------------------------------------------------
* shelt_expander.spice  exponential expander, feedback element and load
* ---------------------------------------------------------------------------
* Four log elements give IOUT = 4 x the state current, which makes the
* overall gain 2 against the filter's DC gain of 1/2. A fifth element
* returns the state current to X as the filter's negative feedback.
.subckt shelt_expander VDD VSS IN OUT FB NB PB EN

* output elements, separate instances for their own mismatch
XTE1  VDD IN  D   NB  PB  EN  EN  VDD VSS shelt_te
XTE2  VDD IN  D   NB  PB  EN  EN  VDD VSS shelt_te
XTE3  VDD IN  D   NB  PB  EN  EN  VDD VSS shelt_te
XTE4  VDD IN  D   NB  PB  EN  EN  VDD VSS shelt_te

* output cascode: its gate follows IN down by one NMOS VGS, so D stays
* within about 0.1 V of X, where the feedback and compressor elements have
* their drains; uncascoded, the load's 0.7 V more of VSD gave the four
* output elements 1.5 to 4 % more current than the feedback element
XMEC  OUT GC  D   D   sg13_lv_pmos w=160u ng=32 l=0.5u ad=27p as=27p pd=192u ps=192u
XMNF  VDD IN  GC  VSS sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.7u ps=4.7u
XMNS  GC  NB  VSS VSS sg13_lv_nmos w=4u l=8u ad=1.4p as=1.4p pd=8.7u ps=8.7u

* feedback element into X
XTF   VDD IN  FB  NB  PB  EN  EN  VDD VSS shelt_te

* load
XRL   OUT VSS EN shelt_load
.ends shelt_expander
