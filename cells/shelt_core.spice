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

.subckt shelt_core VDD VSS X XB FB OUT IB EN PARK_N PRE PRE_N V1 V2 B2 B2F B3 B3F

* ---------------------------------------------------------------------------
* Bias lines
* ---------------------------------------------------------------------------
* The lines carry 3 to 22 pF of gates and start from the rails, so each is
* made from several units of IU: 2 for NB, 8 for PB, 2 for NS and NC. At
* IU alone they slewed for several microseconds, past the bias phase.
*
* NB and PB reach their gates through an rppd resistor into the line's own
* capacitance, a low-pass near 60 to 80 kHz: the bias block's noise on IU moves
* the level shifts at once and the states only through C1 and C2, so it
* reaches the output above the cutoff, while IU noise far below the cutoff
* cancels in the loop and the resistor's own noise stays there. A switch
* shorts each resistor in the bias phase (PARK_N low) and in the
* precharge (PRE high), so the lines settle within the bias phase and ride
* out the steps of the precharge on their diodes; it is small, because the
* charge it releases when the precharge ends lands on the line.
XIPP  PARK  PARK_N VDD VDD sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XIPN  PARK  PARK_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.7u ps=1.7u

* NB: two units of IU into a two-unit diode, under a second diode whose
* gate IB cascodes the PB copy, so that copy sees the diode's own drain
* voltage. The line runs at half the density of the first core (W/L 1/2
* a unit), which lowers its sinks' saturation voltage by about 60 mV at
* 85 C, where the integrator elements' follower sinks sit lowest.
XMNC  IB  IB  NBD VSS sg13_lv_nmos w=2u ng=2 l=4u ad=0.68p as=0.68p pd=4.7u ps=4.7u
XMNB  NBD NBD VSS VSS sg13_lv_nmos w=8u ng=4 l=8u ad=2.7p as=2.7p pd=17u ps=17u
XRNB  NBD NB  VSS rppd w=0.5u l=96u b=7
XSNB  NB  PARK NBD VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XSNP  NB  PRE  NBD VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XCFN  NB  VSS cap_cmim w=40u l=40u

* PB: eight unit copies into an eight-unit PMOS diode; its units are 4 um
* long, against 8 um in the charge sources, to keep the line light, which
* moves IU of the integrators by a few percent and the cutoff with it
XMNQ  PBD IB  PQ  VSS sg13_lv_nmos w=8u ng=8 l=4u ad=2.7p as=2.7p pd=17u ps=17u
XMNP  PQ  NBD VSS VSS sg13_lv_nmos w=32u ng=16 l=8u ad=11p as=11p pd=70u ps=70u
XMPB  PBD PBD VDD VDD sg13_lv_pmos w=96u ng=12 l=4u ad=33p as=33p pd=195u ps=195u
XRPB  PBD PB  VSS rppd w=0.5u l=48u b=3
XSPB  PB  PARK_N PBD VDD sg13_lv_pmos w=6u l=0.13u ad=2p as=2p pd=12.7u ps=12.7u
XSPP  PB  PRE_N  PBD VDD sg13_lv_pmos w=6u l=0.13u ad=2p as=2p pd=12.7u ps=12.7u

* NS and NC: the level-shift sinks copy PB units, so that their ratio to
* the charge sources is set by PMOS units alone. Two units run through a
* copy of the sink under a copy of its cascode, with the diode taken from
* the cascode's drain, so the sinks and the reference share one drain
* voltage, NC less a cascode VGS (about 0.13 V at slow). Two more units
* into a narrow diode set NC. Stacked diodes put that drain at a full sink
* VGS (0.3 V at slow), which CS fell below at 10 to 50 uA. XMRP is 1 %
* narrow, because at tt and fast the sinks, with their drains that low,
* draw 0.3 to 1.2 % more than the reference.
XMRP  NS  PB  VDD VDD sg13_lv_pmos w=47.52u ng=6 l=8u ad=16p as=16p pd=98u ps=98u
XMRC  NS  NC  MR  VSS sg13_lv_nmos w=128u ng=16 l=2u ad=22p as=22p pd=140u ps=140u
XMR   MR  NS  VSS VSS sg13_lv_nmos w=32u ng=8 l=16u ad=11p as=11p pd=70u ps=70u
XMCP  NC  PB  VDD VDD sg13_lv_pmos w=48u ng=6 l=8u ad=16p as=16p pd=98u ps=98u
XMCD  NC  NC  VSS VSS sg13_lv_nmos w=6u ng=2 l=4u ad=1.0p as=1.0p pd=8.7u ps=8.7u
XCNS  NS  VSS cap_cmim w=20u l=20u
XCNC  NC  VSS cap_cmim w=10u l=10u

* ---------------------------------------------------------------------------
* Signal path
* ---------------------------------------------------------------------------
XCOMP VDD VSS X   XB  NB  PB  EN  shelt_compressor
XINT1 VDD VSS XB  V1  B2  B2F NB  PB  NS  NC  PARK_N shelt_integrator
XINT2 VDD VSS B2  V2  B3  B3F NB  PB  NS  NC  PARK_N shelt_integrator
XEXP  VDD VSS B3  OUT FB  NB  PB  EN  shelt_expander

* integrator capacitors, 8.67 pF each, bottom plate on VDD so the states
* follow the supply as the log voltages do; eight units each, because one
* cap_cmim may not exceed 5,625 um2, drawn as a common-centroid checkerboard
XC11  V1  VDD cap_cmim w=26.83u l=26.83u
XC12  V1  VDD cap_cmim w=26.83u l=26.83u
XC13  V1  VDD cap_cmim w=26.83u l=26.83u
XC14  V1  VDD cap_cmim w=26.83u l=26.83u
XC15  V1  VDD cap_cmim w=26.83u l=26.83u
XC16  V1  VDD cap_cmim w=26.83u l=26.83u
XC17  V1  VDD cap_cmim w=26.83u l=26.83u
XC18  V1  VDD cap_cmim w=26.83u l=26.83u
XC21  V2  VDD cap_cmim w=26.83u l=26.83u
XC22  V2  VDD cap_cmim w=26.83u l=26.83u
XC23  V2  VDD cap_cmim w=26.83u l=26.83u
XC24  V2  VDD cap_cmim w=26.83u l=26.83u
XC25  V2  VDD cap_cmim w=26.83u l=26.83u
XC26  V2  VDD cap_cmim w=26.83u l=26.83u
XC27  V2  VDD cap_cmim w=26.83u l=26.83u
XC28  V2  VDD cap_cmim w=26.83u l=26.83u
.ends shelt_core
