* ---------------------------------------------------------------------------
* shelt_conveyor.spice  input current conveyor with its servo
* ---------------------------------------------------------------------------
.subckt shelt_conveyor VDD VSS SENSE X VSET IB PD SERVO CGG

* ---------------------------------------------------------------------------
* Common gate and replica
* ---------------------------------------------------------------------------
* 10 fingers of 2 um hold CGG at 0.89 V for 50 uA at the slow corner. The
* gate-drain overlap couples X into CGG, and its share of the filter's
* peaking at 200 nA falls to about a third from 60 um to 20 um of width.
XMCG   X     CGG   SENSE VSS  sg13_lv_nmos w=20u  l=0.5u ng=10 ad=3.8p   as=4.5p   pd=23.8u ps=28.5u   $ 2 um fingers
XMCR   rr    CGG   SENSE VSS  sg13_lv_nmos w=0.67u l=0.5u ng=1 ad=0.23p  as=0.23p  pd=2.02u ps=2.02u   $ one third of a finger, 1/31 of the input
XMSR   rr    PD    rd    VDD  sg13_lv_pmos w=1u   l=0.13u      ad=0.34p  as=0.34p  pd=2.68u ps=2.68u   $ 1.6 uA at 0.55 V of gate drive

* ---------------------------------------------------------------------------
* Replica mirror and return
* ---------------------------------------------------------------------------
* The replica current is pulled back out of SENSE, so X carries exactly the
* input current. The sink is 0.9 of its diode to centre the drain-induced
* error over the corners (+11 % at 8 nA when fast, -11 % at 1.6 uA).
XMPD   rd    rd    VDD   VDD  sg13_lv_pmos w=0.5u l=1u         ad=0.17p  as=0.17p  pd=1.68u ps=1.68u   $ unit finger of the copies
XMPR   nd    rd    VDD   VDD  sg13_lv_pmos w=0.5u l=1u         ad=0.17p  as=0.17p  pd=1.68u ps=1.68u   $ 1:1 return
XMNDT  nd    nd    ndm   VSS  sg13_lv_nmos w=2u   l=1u         ad=0.68p  as=0.68p  pd=4.68u ps=4.68u   $ self-cascode, W/L 1/16 keeps VGS
XMNDB  ndm   nd    VSS   VSS  sg13_lv_nmos w=0.5u l=8u         ad=0.17p  as=0.17p  pd=1.68u ps=1.68u   $ above 80 mV at 8 nA, fast
XMNST  SENSE nd    nsm   VSS  sg13_lv_nmos w=1.8u l=1u         ad=0.612p as=0.612p pd=4.28u ps=4.28u   $ 0.9 of the diode
XMNSB  nsm   nd    VSS   VSS  sg13_lv_nmos w=0.45u l=8u        ad=0.153p as=0.153p pd=1.58u ps=1.58u

* ---------------------------------------------------------------------------
* Servo bias
* ---------------------------------------------------------------------------
* The tail follows the replica and compresses smoothly towards the 2 uA cap
* of MPL, which keeps the stacked loads in headroom at 50 uA and 1.08 V.
XMPT   tail  rd    tl    VDD  sg13_lv_pmos w=4u   l=1u   ng=8  ad=0.76p  as=0.91p  pd=7.04u ps=8.64u   $ 8 unit fingers
XMPL   tl    bl    VDD   VDD  sg13_lv_pmos w=4u   l=1u   ng=4  ad=0.76p  as=1.06p  pd=5.52u ps=8.12u   $ 4 x 0.5 uA cap
XMPLD  bl    bl    VDD   VDD  sg13_lv_pmos w=1u   l=1u         ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XMNB   IB    IB    VSS   VSS  sg13_lv_nmos w=5.1u l=0.5u ng=3  ad=1.224p as=1.224p pd=8.24u ps=8.24u   $ IB diode, 3 fingers
XMNL   bl    IB    VSS   VSS  sg13_lv_nmos w=1.7u l=0.5u       ad=0.578p as=0.578p pd=4.08u ps=4.08u   $ one finger, IB / 3

* floor
XMNF   fd    IB    VSS   VSS  sg13_lv_nmos w=0.15u l=40u       ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ 8 to 9 nA, lets the servo start
XMPF   fd    fd    VDD   VDD  sg13_lv_pmos w=1u   l=2u         ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XMPTF  tail  fd    VDD   VDD  sg13_lv_pmos w=1u   l=2u         ad=0.34p  as=0.34p  pd=2.68u ps=2.68u   $ 1:1

* ---------------------------------------------------------------------------
* Servo amplifier
* ---------------------------------------------------------------------------
XM1    d1    SENSE tail  tail sg13_lv_pmos w=4u   l=1u         ad=1.36p  as=1.36p  pd=8.68u ps=8.68u   $ 4 um2, 1.1 mV offset sigma
XM2    d2    VSET  tail  tail sg13_lv_pmos w=4u   l=1u         ad=1.36p  as=1.36p  pd=8.68u ps=8.68u

* Stacked diodes set the gates of cascodes that hold every NMOS mirror drain
* at its diode voltage, because the kit NMOS in weak inversion gains up to
* 50 % in current from 0.2 V to 0.9 V of drain voltage.
XMD1C  d1    d1    d1b   VSS  sg13_lv_nmos w=2u   l=0.5u       ad=0.68p  as=0.68p  pd=4.68u ps=4.68u   $ wide, low VGS for pair headroom
XMD1B  d1b   d1b   VSS   VSS  sg13_lv_nmos w=1u   l=2u         ad=0.34p  as=0.34p  pd=2.68u ps=2.68u   $ long, for matching and output resistance
XMD2C  d2    d2    d2b   VSS  sg13_lv_nmos w=2u   l=0.5u       ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
XMD2B  d2b   d2b   VSS   VSS  sg13_lv_nmos w=1u   l=2u         ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XMFC   df    d1    fm    VSS  sg13_lv_nmos w=2u   l=0.5u       ad=0.68p  as=0.68p  pd=4.68u ps=4.68u   $ as MD1C
XMFB   fm    d1b   VSS   VSS  sg13_lv_nmos w=1u   l=2u         ad=0.34p  as=0.34p  pd=2.68u ps=2.68u   $ as MD1B
XMNOC  SERVO d2    nom   VSS  sg13_lv_nmos w=2u   l=0.5u       ad=0.68p  as=0.68p  pd=4.68u ps=4.68u   $ as MD2C
XMNOB  nom   d2b   VSS   VSS  sg13_lv_nmos w=1u   l=2u         ad=0.34p  as=0.34p  pd=2.68u ps=2.68u   $ as MD2B
XMDF   df    df    VDD   VDD  sg13_lv_pmos w=1u   l=2u         ad=0.34p  as=0.34p  pd=2.68u ps=2.68u   $ long, 1 um2 for the mirror pole
XMPO   SERVO df    VDD   VDD  sg13_lv_pmos w=1u   l=2u         ad=0.34p  as=0.34p  pd=2.68u ps=2.68u   $ as MDF

* PI compensation: the capacitor gives the integral part, and the channel of
* MPZ at zero drain current gives the proportional part. Its conductance
* follows the replica current while Z stays at VDD, so the gain is near one
* at every input and the bias movement does not reach SERVO.
XMPZ   z     rd    VDD   VDD  sg13_lv_pmos w=2.5u l=1u   ng=5  ad=0.55p  as=0.55p  pd=5.2u  ps=5.2u    $ 5 unit fingers, gain near 1
XCC    SERVO z     cap_cmim w=32u l=32u                                                                  $ 1.5 pF, integral zero near p/3

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
XMIP   pdb   PD    VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u      ad=0.17p  as=0.17p  pd=1.68u ps=1.68u   $ minimum inverter
XMIN   pdb   PD    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u      ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Diode nodes are parked on their rail. No pull-down sits on an NMOS diode
* node, because at 85 C its off current is a large part of a few-nA branch.
XMRU   rd    pdb   VDD   VDD  sg13_lv_pmos w=0.15u l=1u        ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ long, for low off current
XMFU   fd    pdb   VDD   VDD  sg13_lv_pmos w=0.15u l=1u        ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ as MRU
XMDFU  df    pdb   VDD   VDD  sg13_lv_pmos w=0.15u l=1u        ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ as MRU
XMLU   bl    pdb   VDD   VDD  sg13_lv_pmos w=0.15u l=1u        ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ as MRU
XMZU   z     pdb   VDD   VDD  sg13_lv_pmos w=0.15u l=1u        ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ keeps CC charged, no kick on release
XMBD   IB    PD    VSS   VSS  sg13_lv_nmos w=0.15u l=1u        ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ as MRU

* ---------------------------------------------------------------------------
* Keep-alive
* ---------------------------------------------------------------------------
* In power-down MKA regulates SENSE to its own VGS at the keep-alive current,
* as a regulated cascode, and the input current still reaches X. MKL
* degenerates it, which keeps the parked level within 10 mV over the corners.
* The switches MKS and MKT sit on the CGG side, because a switch at the
* source of MKA pulled that source below ground as PD fell, and MKA then
* drew CGG down by 0.2 to 0.27 V at release.
XMKP   CGG   pdb   VDD   VDD  sg13_lv_pmos w=0.15u l=20u       ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ 0.17 to 0.38 uA from the rail
XMKS   CGG   PD    ka    VSS  sg13_lv_nmos w=0.6u  l=1u        ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMKA   ka    SENSE kd    VSS  sg13_lv_nmos w=0.56u l=9u        ad=0.19p  as=0.19p  pd=1.8u  ps=1.8u    $ SENSE 0.41 to 0.42 V at that current
XMKL   kd    VDD   VSS   VSS  sg13_lv_nmos w=0.3u  l=20u       ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Ramp sink: the supply ramp lifts CGG through CC, because Z is held at VDD,
* with about 2 uA. CK copies the ramp into the diode MKD, and MKR sinks a
* little less than the coupled current from CGG, so the one-unit keep-alive
* holds SENSE. No current flows once the supply is steady. MKR is short for
* a sharper cutoff as the diode's current decays.
XCK    VDD   kg    cap_cmim w=16u l=16u                                                                  $ 0.39 pF
XMKD   kg    kg    VSS   VSS  sg13_lv_nmos w=0.5u  l=1u        ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XMKT   CGG   PD    km    VSS  sg13_lv_nmos w=1u    l=0.5u      ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XMKR   km    kg    VSS   VSS  sg13_lv_nmos w=2u    l=0.25u     ad=0.68p  as=0.68p  pd=4.68u ps=4.68u

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
XCP1   SENSE VSS   cparasitic c=20f
XCP2   X     VSS   cparasitic c=10f
XCP3   CGG   VSS   cparasitic c=10f
XCP4   SERVO VSS   cparasitic c=5f
XCP5   rd    VSS   cparasitic c=5f
XCP6   tail  VSS   cparasitic c=3f
XCP7   d1    VSS   cparasitic c=3f
XCP8   d2    VSS   cparasitic c=3f
XCP9   df    VSS   cparasitic c=3f
XCP10  z     VSS   cparasitic c=3f
.ends
