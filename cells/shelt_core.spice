* ---------------------------------------------------------------------------
* shelt_core.spice  translinear core: compressor, two integrators, expander
* ---------------------------------------------------------------------------
* Each loop of the core closes through a pair of ports that the parent
* joins: X with XB (compressor diode), X with FB (filter feedback), B2 with
* B2F and B3 with B3F (the level shifts' active diodes). The loop bench
* opens one pair at a time. EN low turns the expander and feedback elements
* off in power-down.
.include shelt_compressor.spice
.include shelt_integrator.spice
.include shelt_expander.spice

.subckt shelt_core VDD VSS X XB FB OUT IB EN PARK_N V1 V2 B2 B2F B3 B3F

* ---------------------------------------------------------------------------
* Bias lines
* ---------------------------------------------------------------------------
* NB: the unit NMOS diode takes IU from the bias block, under a second
* diode whose gate NC cascodes the PB copy, so that copy sees the diode's
* own drain voltage and matches the NMOS sinks of the level shifts
XMNC  IB  IB  NB  VSS sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMNB  NB  NB  VSS VSS sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.7u ps=4.7u
XCNB  NB  VSS cparasitic c=20f

* bias-line filters: the noise of the bias block and of the line diodes
* would otherwise move every source of the core together
XCFN  NB  VSS cap_cmim w=40u l=40u

* PB: four unit copies of IU into four unit PMOS diodes; the line carries
* about 30 pF of gates, and 4 IU brings it up within the bias phase
XMNQ  PB  IB  PQ  VSS sg13_lv_nmos w=4u ng=4 l=4u ad=1.4p as=1.4p pd=8.7u ps=8.7u
XMNP  PQ  NB  VSS VSS sg13_lv_nmos w=8u ng=4 l=8u ad=2.7p as=2.7p pd=17u ps=17u
XMPB  PB  PB  VDD VDD sg13_lv_pmos w=96u ng=12 l=8u ad=33p as=33p pd=195u ps=195u
XCPB  PB  VSS cparasitic c=20f
XCFP  PB  VDD cap_cmim w=40u l=40u

* NS and NC: the level-shift sinks copy a PB unit, so that their ratio to
* the charge sources is set by PMOS units alone. The unit runs through two
* stacked diodes, a copy of the sink under a copy of its cascode, so every
* sink runs at the reference diode's own drain voltage.
XMRP  NC  PB  VDD VDD sg13_lv_pmos w=24u ng=3 l=8u ad=8.2p as=8.2p pd=49u ps=49u
XMRC  NC  NC  NS  VSS sg13_lv_nmos w=128u ng=16 l=4u ad=22p as=22p pd=140u ps=140u
XMR   NS  NS  VSS VSS sg13_lv_nmos w=16u ng=4 l=16u ad=5.4p as=5.4p pd=35u ps=35u
XCNS  NS  VSS cap_cmim w=20u l=20u
XCNC  NC  VSS cap_cmim w=10u l=10u

* ---------------------------------------------------------------------------
* Signal path
* ---------------------------------------------------------------------------
XCOMP VDD VSS X   XB  NB  PB  EN  shelt_compressor
XINT1 VDD VSS XB  V1  B2  B2F NB  PB  NS  NC  PARK_N shelt_integrator
XINT2 VDD VSS B2  V2  B3  B3F NB  PB  NS  NC  PARK_N shelt_integrator
XEXP  VDD VSS B3  OUT FB  NB  PB  EN  shelt_expander

* integrator capacitors, 8.6 pF each, bottom plate on VDD so the states
* follow the supply as the log voltages do
XC1   V1  VDD cap_cmim w=76u l=76u
XC2   V2  VDD cap_cmim w=76u l=76u
.ends shelt_core
