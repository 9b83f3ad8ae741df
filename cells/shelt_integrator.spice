* ---------------------------------------------------------------------------
* shelt_integrator.spice  lossy log-domain integrator with its level shift
* ---------------------------------------------------------------------------
* The capacitor sits in the core. STATE is charged by 2 IU and discharged by
* the input element and by the level shift, which takes exactly one IU, so
* the net loss current is IU. OUT and OUTF are joined by the parent; the
* loop bench opens the shift's active diode there.
.subckt shelt_integrator VDD VSS IN STATE OUT OUTF NB PB NS NC PARK_N

* input element, E on the capacitor node
XTA   STATE IN  VSS NB  VDD VSS shelt_te_int

* charge source, 2 units of the PB line, 3 % wide to balance the input
* element's drain at VSS against the level shift's at CS; VSD stays
* above 0.18 V
XMC1  STATE PB  VDD VDD sg13_lv_pmos w=24.72u ng=3 l=8u ad=8.2p as=8.2p pd=49u ps=49u
XMC2  STATE PB  VDD VDD sg13_lv_pmos w=24.72u ng=3 l=8u ad=8.2p as=8.2p pd=49u ps=49u

* level shift down by VEB at IU, as an active diode: its C is held by a
* one-unit sink and lifted into B by a PMOS follower, because VEB of this
* kind is near zero and a plain diode would leave the output in triode
XTS   STATE OUT CS  NB  VDD VSS shelt_te_int

* shift sink, a copy of the core's NS reference: the NC cascode holds its
* drain at the reference's own 0.13 to 0.19 V while CS follows the state
* over 0.18 to 0.85 V, because the output conductance of an uncascoded sink
* moved the shift by up to 11 mV; 256 um2 for matching
XMSC  CS  NC  MS  VSS sg13_lv_nmos w=64u ng=8 l=2u ad=11p as=11p pd=70u ps=70u
XMS   MS  NS  VSS VSS sg13_lv_nmos w=16u ng=4 l=16u ad=5.4p as=5.4p pd=35u ps=35u

* dominant pole of the active diode: gm of the shift at IU into 1.2 pF puts
* its crossing near 6 MHz, under the follower and output-gate poles
XCC   CS  VSS cap_cmim w=28u l=28u
* follower 96u wide, so that CS sits high enough for the sink's cascode at
* 30 uA, 1.08 V and 85 C; at 32u it was 50 mV over MS there
XMF   VSS CS  OUTF OUTF sg13_lv_pmos w=96u ng=24 l=0.5u ad=33p as=33p pd=210u ps=210u
XMFB  OUTF PB  VDD VDD sg13_lv_pmos w=18u ng=3 l=2u ad=6.1p as=6.1p pd=37u ps=37u

* parking: until the precharge the level shift's output and drain are held
* at VDD, so that the elements that it drives stay off and its follower
* does not fight the switch while the bias lines come up
XKO   OUTF PARK_N VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u ps=4.7u
XKC   CS  PARK_N VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.7u ps=2.7u
.ends shelt_integrator
