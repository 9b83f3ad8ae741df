* te_layout.sp  both translinear element kinds, drawn and extracted: VEB, E-to-C current, bandwidth
.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Bias lines as in the core: IU into unit diodes
* ---------------------------------------------------------------------------
Vdd   vdd 0 {vdd}
IUN   vdd nb 1.5u
XMNB  nb  nb  0   0   sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.7u ps=4.7u
IUP   pb  0   1.5u
XMPB  pb  pb  vdd vdd sg13_lv_pmos w=24u ng=3 l=8u ad=8.2p as=8.2p pd=49u ps=49u

* ---------------------------------------------------------------------------
* Log kind at DC: E on VDD, ILOG out of C, B servoed so that C sits at 0.5 V
* (as in te.sp)
* ---------------------------------------------------------------------------
.param ilog = 1u
VEL   vdd el  0
XLOG  el  b   c   nb  pb  vdd vdd vdd 0 shelt_te
ICOL  c   0   {ilog}
.nodeset v(c)=0.5 v(b)=1.0
BB    b   0   V = min(max(0.8 + 20 * (v(c) - 0.5), 0), {vdd})
RCL   c   0   1g

* ---------------------------------------------------------------------------
* Log kind in AC: a second element with B copied from the first, C held at
* 0.5 V, and the AC source VBA on B; i(VCA) is its current from B to C
* ---------------------------------------------------------------------------
EBA   bf  0   b   0   1
VBA   ba  bf  dc 0 ac 1
VELA  vdd ela 0
XLOGA ela ba  ca  nb  pb  vdd vdd vdd 0 shelt_te
VCA   ca  0   0.5

* ---------------------------------------------------------------------------
* Integrator kind: IU into E, B at 0.8 V, C at 0.2 V
* ---------------------------------------------------------------------------
XINT  e   bi  ci  nb  vdd 0 shelt_te_int
IINT  vdd e   1.5u
VBI   bi  0   0.8
VCI   ci  0   0.2

.control
set num_threads=1

* log kind: VEB and E-to-C current at 200 nA, 1 uA, 10 uA and 50 uA
let currents = vector(4)
let currents[0] = 200n
let currents[1] = 1u
let currents[2] = 10u
let currents[3] = 50u
let vebs = vector(4)
let ecs = vector(4)
let k = 0
while k < 4
  let itarget = currents[k]
  alterparam ilog = $&itarget
  reset
  op
  let vebs[k] = {vdd} - v(b)
  let ecs[k] = 100 * abs(i(VEL) - itarget) / itarget
  let k = k + 1
end
let veb_200n = vebs[0]
let veb_1u = vebs[1]
let veb_10u = vebs[2]
let veb_50u = vebs[3]
let ec_log = vecmax(ecs)
echo "veb_log_200n_v = $&veb_200n"
echo "veb_log_1u_v = $&veb_1u"
echo "veb_log_10u_v = $&veb_10u"
echo "veb_log_50u_v = $&veb_50u"
echo "ec_log_pct = $&ec_log"

* integrator kind at IU (its sources are the same at every op point)
let veb_int = v(e) - v(bi)
let ec_int = 100 * abs(i(VCI) - 1.5u) / 1.5u
echo "veb_int_iu_v = $&veb_int"
echo "ec_int_pct = $&ec_int"

* log kind at 1 uA: transconductance from B to C, its value at 1 MHz
* against DC, and its -3 dB frequency
alterparam ilog = 1u
reset
ac dec 40 1e3 1e10
let gm = mag(vca#branch)
let gm0 = gm[0]
let gm3 = gm0 / sqrt(2)
meas ac f3 when gm=$&gm3 fall=1
meas ac gm1m find gm at=1e6
let bw = f3 / 1e6
let gm0_us = gm0 * 1e6
let gm1m_rel = gm1m / gm0
echo "gm_log_1u_us = $&gm0_us"
echo "gm_log_1u_1mhz_rel = $&gm1m_rel"
echo "bw_log_1u_mhz = $&bw"
.endc
.end
