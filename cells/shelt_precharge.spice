* ---------------------------------------------------------------------------
* shelt_precharge.spice  replica of the quiescent state, switched onto C1, C2
* ---------------------------------------------------------------------------
* At rest both capacitor nodes sit at VLOG + VEB(IU) of the integrator kind.
* A replica with eight output devices at 8 IU makes that level with 1/8 of
* the output resistance, so 17 pF settles within the eight precharge cycles.
.subckt shelt_precharge VDD VSS VLOG PRE PRE_N PARK_N V1 V2 IB

* ---------------------------------------------------------------------------
* Bias, on whenever the bias block runs
* ---------------------------------------------------------------------------
* The replica's lines carry about 12 pF of gates and are pulled with four
* units of IU, which settles them within the bias phase. The PBP diode is
* 4 um long, as the core's PB diode is, so the replica runs at the density
* of the integrator elements. The replica stays biased after the
* precharge: switched off with PRE, its output rose while the switches
* were still closing and kicked both states by about 20 mV.
* diode in 2 um fingers, as the core's NB diode is: the follower sink is
* 16 um long, and its ratio to a diode of another finger width moved the
* replica's level by 9 mV
XMNB  IB IB VSS VSS sg13_lv_nmos w=4u ng=2 l=8u ad=0.68p as=0.68p pd=4.7u ps=4.7u
XMNP  PBP IB VSS VSS sg13_lv_nmos w=16u ng=8 l=8u ad=5.4p as=5.4p pd=35u ps=35u
XMPB  PBP PBP VDD VDD sg13_lv_pmos w=48u ng=6 l=4u ad=16p as=16p pd=98u ps=98u

* ---------------------------------------------------------------------------
* Replica at 8 IU
* ---------------------------------------------------------------------------
* sized so that the replica's level matches the state at rest within
* 0.1 mV at slow and 1.7 mV at tt and fast; each output device then
* carries 1.5 to 5.6 % more than an integrator's input element
XMS   REP PBP VDD VDD sg13_lv_pmos w=191u ng=24 l=8u ad=65p as=65p pd=390u ps=390u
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
XRF   VDD VLOG GR GR  sg13_lv_nmos w=5.5u l=16u ad=1.2p as=1.2p pd=7.3u ps=7.3u
XRB   GR  IB VSS VSS sg13_lv_nmos w=8u  l=16u ad=1.7p as=1.7p pd=9.8u ps=9.8u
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
XCPN  IB VSS cparasitic c=10f
XCPG  GR  VSS cparasitic c=10f
XCPP  PBP VSS cparasitic c=10f
.ends shelt_precharge
