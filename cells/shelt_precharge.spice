* ---------------------------------------------------------------------------
* shelt_precharge.spice  replica of the quiescent state, switched onto C1, C2
* ---------------------------------------------------------------------------
* At rest both capacitor nodes sit at VLOG + VEB(IU) of the integrator kind.
* A replica with eight output devices at 8 IU makes that level with 1/8 of
* the output resistance, so 17 pF settles within the eight precharge cycles.
.subckt shelt_precharge VDD VSS VLOG PRE PRE_N PARK_N V1 V2 IB

* ---------------------------------------------------------------------------
* Bias, on from the bias phase to the end of the precharge
* ---------------------------------------------------------------------------
* The replica's lines carry about 15 pF of gates, so they start with the
* parking (PARK_N low) and are settled when PRE closes the switches.
XMEN  IB  PRE NBP VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u ps=4.7u
XMEK  IB  PARK_N NBP VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u ps=4.7u
XMNB  NBP NBP VSS VSS sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.7u ps=4.7u
XMNP  PBP NBP VSS VSS sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.7u ps=4.7u
XMPB  PBP PBP VDD VDD sg13_lv_pmos w=24u ng=3 l=8u ad=8.2p as=8.2p pd=49u ps=49u

* ---------------------------------------------------------------------------
* Replica at 8 IU
* ---------------------------------------------------------------------------
XMS   REP PBP VDD VDD sg13_lv_pmos w=192u ng=24 l=8u ad=65p as=65p pd=390u ps=390u
* one integrator-kind element with eight output devices on one follower:
* each output device and the follower run at the density of the integrator
* elements, so the level matches, while X sees one follower gate
XRM1  VSS GR  REP REP sg13_lv_pmos w=20u ng=10 l=1u ad=4.0p as=4.8p pd=40u ps=44u
XRM2  VSS GR  REP REP sg13_lv_pmos w=20u ng=10 l=1u ad=4.0p as=4.8p pd=40u ps=44u
XRM3  VSS GR  REP REP sg13_lv_pmos w=20u ng=10 l=1u ad=4.0p as=4.8p pd=40u ps=44u
XRM4  VSS GR  REP REP sg13_lv_pmos w=20u ng=10 l=1u ad=4.0p as=4.8p pd=40u ps=44u
XRM5  VSS GR  REP REP sg13_lv_pmos w=20u ng=10 l=1u ad=4.0p as=4.8p pd=40u ps=44u
XRM6  VSS GR  REP REP sg13_lv_pmos w=20u ng=10 l=1u ad=4.0p as=4.8p pd=40u ps=44u
XRM7  VSS GR  REP REP sg13_lv_pmos w=20u ng=10 l=1u ad=4.0p as=4.8p pd=40u ps=44u
XRM8  VSS GR  REP REP sg13_lv_pmos w=20u ng=10 l=1u ad=4.0p as=4.8p pd=40u ps=44u
XRF   VDD VLOG GR GR  sg13_lv_nmos w=3u  l=12u ad=0.68p as=0.68p pd=4.7u ps=4.7u
XRB   GR  NBP VSS VSS sg13_lv_nmos w=2u  l=8u ad=0.68p as=0.68p pd=4.7u ps=4.7u
XRC   VLOG GR cap_cmim w=8u l=8u

* ---------------------------------------------------------------------------
* Switches onto the capacitor nodes
* ---------------------------------------------------------------------------
* transmission gates; the PMOS carries the 0.7 to 1.1 V levels, and small
* devices keep the charge they inject under 1 mV on 10 pF
XSN1  REP PRE   V1  VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XSP1  REP PRE_N V1  VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u ps=4.7u
XSN2  REP PRE   V2  VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XSP2  REP PRE_N V2  VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u ps=4.7u

* ---------------------------------------------------------------------------
* Parking switches
* ---------------------------------------------------------------------------
* Until the precharge, PARK_N low holds both capacitor nodes at VDD, where
* the expander and feedback elements are off, so X carries the input alone
* and the replica reads the right VLOG when the precharge starts.
XKP1  V1  PARK_N VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u ps=4.7u
XKP2  V2  PARK_N VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u ps=4.7u

* wire loads
XCPR  REP VSS cparasitic c=20f
XCPN  NBP VSS cparasitic c=10f
XCPG  GR  VSS cparasitic c=10f
XCPP  PBP VSS cparasitic c=10f
.ends shelt_precharge
