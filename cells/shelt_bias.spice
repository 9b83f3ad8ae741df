* ---------------------------------------------------------------------------
* shelt_bias.spice  beta-multiplier bias, start-up and VSET reference
* ---------------------------------------------------------------------------
* LOOPA and LOOPB are the NMOS mirror gate line of the beta multiplier, split
* between the diode side (LOOPA, XMN2 gate and drain) and the driven side
* (LOOPB, XMN1 gate alone). The parent joins them with a wire. The break is
* placed there rather than on the PMOS gate line because LOOPB is one small
* gate, so an injection there barely loads the loop.
*
* PMOS fingers are kept at 5 um or less. The PSP model gives a wrong VSG for
* single fingers much wider than about 20 um.

.subckt shelt_bias VDD VSS BIAS_EN IB_CORE IB_PRE IB_CONV VSET LOOPA LOOPB

* ---------------------------------------------------------------------------
* Beta multiplier
* ---------------------------------------------------------------------------
* unit PMOS W/L 80 keeps 1/(gm/ID) within about 6% of weak inversion at IU,
* and 125 um2 keeps the mirror offset near 0.3 mV

* diode side
XMP1   G      G      VDD    VDD   sg13_lv_pmos w=100u l=1.25u ng=20 ad=20p   as=20p   pd=110u  ps=110u  $ unit
XMNC1  G      VCN    N1     VSS   sg13_lv_nmos w=5u   l=1u    ng=1  ad=1.7p  as=1.7p  pd=10.7u ps=10.7u $ holds XMN1 drain at XMN2 level
XMN1   N1     LOOPB  VSS    VSS   sg13_lv_nmos w=10u  l=5u    ng=2  ad=2p    as=2p    pd=11u   ps=11u   $ 50 um2, 0.8 mV pair offset

* wide side, K = 8 unit devices on their own well at S2
XRB1   VDD    RB1    VSS          rppd w=1u l=29.8u b=0                                                   $ RB 179 squares, 46.7 kohm with the bar heads
XRB2   RB1    RB2    VSS          rppd w=1u l=29.8u b=0
XRB3   RB2    RB3    VSS          rppd w=1u l=29.8u b=0
XRB4   RB3    RB4    VSS          rppd w=1u l=29.8u b=0
XRB5   RB4    RB5    VSS          rppd w=1u l=29.8u b=0
XRB6   RB5    S2     VSS          rppd w=1u l=29.8u b=0
XMP2A  P2     G      S2     S2    sg13_lv_pmos w=100u l=1.25u ng=20 ad=20p   as=20p   pd=110u  ps=110u
XMP2B  P2     G      S2     S2    sg13_lv_pmos w=100u l=1.25u ng=20 ad=20p   as=20p   pd=110u  ps=110u
XMP2C  P2     G      S2     S2    sg13_lv_pmos w=100u l=1.25u ng=20 ad=20p   as=20p   pd=110u  ps=110u
XMP2D  P2     G      S2     S2    sg13_lv_pmos w=100u l=1.25u ng=20 ad=20p   as=20p   pd=110u  ps=110u
XMP2E  P2     G      S2     S2    sg13_lv_pmos w=100u l=1.25u ng=20 ad=20p   as=20p   pd=110u  ps=110u
XMP2F  P2     G      S2     S2    sg13_lv_pmos w=100u l=1.25u ng=20 ad=20p   as=20p   pd=110u  ps=110u
XMP2G  P2     G      S2     S2    sg13_lv_pmos w=100u l=1.25u ng=20 ad=20p   as=20p   pd=110u  ps=110u
XMP2H  P2     G      S2     S2    sg13_lv_pmos w=100u l=1.25u ng=20 ad=20p   as=20p   pd=110u  ps=110u
XMPC2  LOOPA  VCP    P2     P2    sg13_lv_pmos w=80u  l=0.5u  ng=16 ad=16p   as=16p   pd=88u   ps=88u   $ two cascode units, keeps XMP2 above 4.8 UT at fast
XMN2   LOOPA  LOOPA  VSS    VSS   sg13_lv_nmos w=10u  l=5u    ng=2  ad=2p    as=2p    pd=11u   ps=11u   $ matches XMN1

* ---------------------------------------------------------------------------
* Cascode bias
* ---------------------------------------------------------------------------
* VCP = VDD - VSG(unit) - VSG(cascode), so every mirror unit under a cascode
* sits at the VSD of XMP1 and copies it exactly. The VCP stack runs at IU/2
* because it slews the output cascode gates when the kick ends, which set
* the start-up time at the slow corner (1.46 us at IU/4). The VCN stack
* runs at IU/4.

XMPB1  VB1    VB1    VDD    VDD   sg13_lv_pmos w=50u  l=1.25u ng=10 ad=10p   as=10p   pd=55u   ps=55u   $ unit density
XMPB2  VCP    VCP    VB1    VB1   sg13_lv_pmos w=20u  l=0.5u  ng=4  ad=4p    as=4p    pd=22u   ps=22u   $ cascode density
XMNB1  VCP    LOOPA  VSS    VSS   sg13_lv_nmos w=5u   l=5u    ng=1  ad=1.7p  as=1.7p  pd=10.7u ps=10.7u $ XMN2 / 2
XMPB3  VCN    G      VDD    VDD   sg13_lv_pmos w=25u  l=1.25u ng=5  ad=5p    as=5p    pd=27.5u ps=27.5u $ unit / 4
XMNB3  VCN    VCN    VB2    VSS   sg13_lv_nmos w=1.25u l=1u   ng=1  ad=0.43p as=0.43p pd=3.2u  ps=3.2u  $ XMNC1 density
XMNB2  VB2    VB2    VSS    VSS   sg13_lv_nmos w=2.5u l=5u    ng=1  ad=0.85p as=0.85p pd=5.7u  ps=5.7u  $ XMN2 density

* ---------------------------------------------------------------------------
* Start-up and power-down
* ---------------------------------------------------------------------------
* SU is charged to VDD while BIAS_EN is low. At the rising edge XMSU pulls G
* down and XMSV pulls VCP down until the core current, copied by XMSD,
* discharges SU. XMSD returns to XS rather than VSS so that its leakage is
* cut by XMSE in power-down.
*
* XMPW1 to XMPW4 hold SU up whenever the core current is missing, so the
* zero-current state is no solution at DC. Their current is a few percent
* of the copy in XMSD, which then holds SU within a few mV of VSS.

XMPS   SU     BIAS_EN VDD   VDD   sg13_lv_pmos w=0.5u l=0.5u  ng=1  ad=0.17p as=0.17p pd=1.7u  ps=1.7u
XMPW1  SW1    VSS    VDD    VDD   sg13_lv_pmos w=0.5u l=50u   ng=1  ad=0.17p as=0.17p pd=1.7u  ps=1.7u  $ standing pull-up, 0.5/200 in all
XMPW2  SW2    VSS    SW1    VDD   sg13_lv_pmos w=0.5u l=50u   ng=1  ad=0.17p as=0.17p pd=1.7u  ps=1.7u
XMPW3  SW3    VSS    SW2    VDD   sg13_lv_pmos w=0.5u l=50u   ng=1  ad=0.17p as=0.17p pd=1.7u  ps=1.7u
XMPW4  SU     VSS    SW3    VDD   sg13_lv_pmos w=0.5u l=50u   ng=1  ad=0.17p as=0.17p pd=1.7u  ps=1.7u
XCSU   SU     VSS                 cap_cmim w=8u l=8u                                                    $ holds the kick against gate coupling
XMSU   G      SU     XS     VSS   sg13_lv_nmos w=1u   l=2u    ng=1  ad=0.34p as=0.34p pd=2.7u  ps=2.7u  $ about 3x the weakest kick that starts
XMSV   VCP    SU     XS     VSS   sg13_lv_nmos w=0.5u l=4u    ng=1  ad=0.17p as=0.17p pd=1.7u  ps=1.7u  $ opens the cascodes during the kick
XMSD   SU     LOOPA  XS     VSS   sg13_lv_nmos w=10u  l=5u    ng=2  ad=2p    as=2p    pd=11u   ps=11u   $ IU copy ends the kick
XMSE   XS     BIAS_EN VSS   VSS   sg13_lv_nmos w=1u   l=0.5u  ng=1  ad=0.34p as=0.34p pd=2.7u  ps=2.7u
XMPD   G      BIAS_EN VDD   VDD   sg13_lv_pmos w=1u   l=0.5u  ng=1  ad=0.34p as=0.34p pd=2.7u  ps=2.7u
XMPD2  VCP    BIAS_EN VDD   VDD   sg13_lv_pmos w=1u   l=0.5u  ng=1  ad=0.34p as=0.34p pd=2.7u  ps=2.7u  $ cascodes off stack the leakage

* output gating
* The output and VSET cascodes take their gate from VCO, which is held at
* VDD while SU is high, so the kick never reaches the blocks that the bias
* feeds; a 25-fold IU at the core's input used to slam its states.
XMSIP  SUN    SU     VDD    VDD   sg13_lv_pmos w=0.5u l=0.5u  ng=1  ad=0.17p as=0.17p pd=1.7u  ps=1.7u
XMSIN  SUN    SU     VSS    VSS   sg13_lv_nmos w=0.5u l=0.5u  ng=1  ad=0.17p as=0.17p pd=1.7u  ps=1.7u
XMCO   VCO    SUN    VCP    VSS   sg13_lv_nmos w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.7u  ps=2.7u  $ passes VCP once the kick ends
XMCU   VCO    SUN    VDD    VDD   sg13_lv_pmos w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.7u  ps=2.7u  $ holds the outputs off during the kick

* ---------------------------------------------------------------------------
* Current outputs
* ---------------------------------------------------------------------------
XMO1   O1     G      VDD    VDD   sg13_lv_pmos w=200u l=1.25u ng=40 ad=40p   as=40p   pd=220u  ps=220u  $ two units for the core
XMOC1  IB_CORE VCO   O1     O1    sg13_lv_pmos w=80u  l=0.5u  ng=16 ad=16p   as=16p   pd=88u   ps=88u   $ two cascode units, W/L 80 each
XMO2   O2     G      VDD    VDD   sg13_lv_pmos w=100u l=1.25u ng=20 ad=20p   as=20p   pd=110u  ps=110u
XMOC2  IB_PRE VCO    O2     O2    sg13_lv_pmos w=40u  l=0.5u  ng=8  ad=8p    as=8p    pd=44u   ps=44u
XMO3   O3     G      VDD    VDD   sg13_lv_pmos w=100u l=1.25u ng=20 ad=20p   as=20p   pd=110u  ps=110u
XMOC3  IB_CONV VCO   O3     O3    sg13_lv_pmos w=40u  l=0.5u  ng=8  ad=8p    as=8p    pd=44u   ps=44u

* ---------------------------------------------------------------------------
* VSET
* ---------------------------------------------------------------------------
* VSET = VEB(XQV) RC / (RA + RC) + IU RA RC / (RA + RC), a divided bandgap.
* The falling term is a substrate PNP rather than an NMOS gate-source voltage
* because VEB spreads by a few mV over the corners, where VGS follows the
* threshold voltage by 80 to 95 mV at any inversion level. RA and RC are set
* for 0.4015 V at 40 C and equal values at 0 and 85 C at the typical corner.
*
* XMVE has no cascode because VE (0.57 to 0.69 V) sits above what VCO
* allows. RA takes most of IU from VE when cold, which leaves XQV about
* 0.2 uA at 0 C.

XMV    OV     G      VDD    VDD   sg13_lv_pmos w=100u l=1.25u ng=20 ad=20p   as=20p   pd=110u  ps=110u  $ IU into VSET
XMVC   VSET   VCO    OV     OV    sg13_lv_pmos w=40u  l=0.5u  ng=8  ad=8p    as=8p    pd=44u   ps=44u
XMVE   VE     G      VDD    VDD   sg13_lv_pmos w=100u l=1.25u ng=20 ad=20p   as=20p   pd=110u  ps=110u  $ IU into VE
XQV    VSS    VSS    VE           pnpMPA a=20p p=24u ac=54.17p pc=32.6u                                 $ emitter 2 x 10 um
XRA1   VE     RA1    VSS          rppd w=0.5u l=119.2u b=0                                              $ RA 243 kohm
XRA2   RA1    RA2    VSS          rppd w=0.5u l=119.2u b=0
XRA3   RA2    RA3    VSS          rppd w=0.5u l=119.2u b=0
XRA4   RA3    VSET   VSS          rppd w=0.5u l=119.2u b=0
XRC1   VSET   RC1    VSS          rppd w=0.5u l=103u   b=0                                              $ RC 157 kohm
XRC2   RC1    RC2    VSS          rppd w=0.5u l=103u   b=0
XRC3   RC2    VSS    VSS          rppd w=0.5u l=103u   b=0
XCV    VSET   VSS                 cap_cmim w=12u l=12u                                                  $ about 0.2 pF, filters resistor noise

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
XCPG   G      VSS    cparasitic c=30f
XCPS2  S2     VSS    cparasitic c=200f  $ n-well of the wide device
XCPA   LOOPA  VSS    cparasitic c=10f
XCPB   LOOPB  VSS    cparasitic c=5f
XCPC   VCP    VSS    cparasitic c=20f
XCPN   VCN    VSS    cparasitic c=5f
XCPO   VCO    VSS    cparasitic c=20f
XCPV   VSET   VSS    cparasitic c=5f
.ends shelt_bias
