* ---------------------------------------------------------------------------
* shelt_te.spice  wide-range translinear element, log and integrator kinds
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Log kind: compressor, expander and feedback (E always on VDD)
* ---------------------------------------------------------------------------
.subckt shelt_te E B C NB PB EN GN VDD VSS

* output device, 20 fingers of 2u so one finger is the replica; weak
* inversion to about 2 uA, moderate inversion at 50 uA
XM0   C   G   E   E   sg13_lv_pmos w=40u ng=20 l=1u ad=8.0p as=8.8p pd=80u ps=84u

* replica finger, 1/20 of the output; its source sits on VDD, not on E, so
* that E and C carry the same current (E is on VDD wherever this kind is used)
XMR   R   G   VDD VDD sg13_lv_pmos w=2u  l=1u ad=0.68p as=0.68p pd=4.7u ps=4.7u

* follower in the isolated p-well, bulk on its own source for unity gain;
* four fingers, because its offset enters the loop directly
XMF   VDD B   SF  SF  sg13_lv_nmos w=80u ng=4 l=1u ad=14p as=14p pd=82u ps=82u

* level shift of 4 IU x RS (0.13 V at tt) lifts VEB so the compressor diode
* keeps its drain in saturation at 100 nA; RS is wide so its mismatch stays
* under 0.2 mV, and low so that RS with the gate load sits near 25 MHz.
* The shift is PTAT and lowers X, under which every integrator node hangs:
* at 6 IU the integrators' sinks left saturation at 30 uA, 1.08 V and 85 C.
XRS   G   SF  VSS rppd w=2u l=43u b=3
XMU   G   PB  VDD VDD sg13_lv_pmos w=48u ng=6 l=4u ad=16p as=16p pd=98u ps=98u

* follower sink: 10 units of IU, of which 4 return through RS, so the
* follower runs at 6 IU (9 uA at tt) for its noise; 157 um2, because a
* mismatch of the sink moves the follower's current 1.7 times as much
XMB   SF  NB  VSS VSS sg13_lv_nmos w=28u ng=5 l=5.6u ad=9.5p as=9.5p pd=45u ps=45u

* predistortion: the replica current, mirrored 16 times, is added to the
* follower, which lifts its VGS as the output leaves weak inversion;
* L = 6u keeps DIBL of the weak-inversion mirror small
XMD   R   R   MS  VSS sg13_lv_nmos w=1u  l=6u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMM   SF  R   MS  VSS sg13_lv_nmos w=16u ng=16 l=6u ad=5.4p as=5.4p pd=33u ps=33u

* EN low opens the replica path, which would otherwise run at 0.8 IC from
* VDD while the compressor passes the input in power-down
XMMS  MS  EN  VSS VSS sg13_lv_nmos w=8u ng=2 l=0.13u ad=1.4p as=1.4p pd=8.7u ps=8.7u

* compensation from B to the output gate, larger than the gate load so the
* gate follows B above the follower's pole
XCC   B   G   cap_cmim w=16u l=16u

* GN low lifts the output gate to VDD in power-down; the compressor holds
* GN high so that it still passes the input current in power-down
XMEN  G   GN  VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.7u ps=4.7u
.ends shelt_te

* ---------------------------------------------------------------------------
* Integrator kind: integrator cells and their level shifts, near IU only
* ---------------------------------------------------------------------------
* It runs within a decade of IU, where the output stays in weak inversion,
* so it carries no predistortion chain. Its denser follower gives it a VEB
* about 0.25 V below the log kind, which keeps the capacitor nodes under VDD.
.subckt shelt_te_int E B C NB VDD VSS

* output device in weak inversion at IU
XM0   C   G   E   E   sg13_lv_pmos w=20u ng=10 l=1u ad=4.0p as=4.8p pd=40u ps=44u

* dense follower in the isolated p-well, VGS about 0.4 V at IU. Its width
* splits the room between the charge sources above the state and the sink
* below G: 5.5u leaves both 50 to 70 mV over their saturation voltage at
* the worst ends of the range (1.08 V, 0 C at 200 nA and 85 C at 30 uA).
* Its offset enters the loop directly, so it is 88 um2
XMF   VDD B   G   G   sg13_lv_nmos w=5.5u l=16u ad=1.2p as=1.2p pd=7.3u ps=7.3u

* follower sink, one unit of the NB line; its current sets the follower's
* VGS, so it is 128 um2. Its length is twice the NB diode's, and it runs
* at about 1.8 units at slow; the precharge replica copies the same pair.
XMB   G   NB  VSS VSS sg13_lv_nmos w=8u  l=16u ad=1.7p as=1.7p pd=9.8u ps=9.8u

* compensation from B to the output gate
XCC   B   G   cap_cmim w=8u l=8u
.ends shelt_te_int
