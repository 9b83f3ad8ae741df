* te.sp  VEB of both translinear element kinds over the input range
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
* Log kind: E on VDD, C held at 0.5 V by a bench servo on B
* ---------------------------------------------------------------------------
VEL   vdd el  0
XLOG  el  b   c   nb  pb  vdd vdd vdd 0 shelt_te
ICOL  c   0   1u
.nodeset v(c)=0.5 v(b)=1.0
BB    b   0   V = min(max(0.8 + 20 * (v(c) - 0.5), 0), {vdd})
RCL   c   0   1g

* ---------------------------------------------------------------------------
* Integrator kind: IU into E, B at 0.8 V, C at 0.2 V
* ---------------------------------------------------------------------------
XINT  e   bi  ci  nb  vdd 0 shelt_te_int
IINT  vdd e   1.5u
VBI   bi  0   0.8
VCI   ci  0   0.2

.control
set num_threads=1
let targets = vector(25)
let vebs = vector(25)
let ecs = vector(25)
let k = 0
while k < 25
  let targets[k] = 2e-7 * exp(k * ln(250) / 24)
  let k = k + 1
end

* sweep of the log kind
let k = 0
while k < 25
  let itarget = targets[k]
  alter ICOL dc = $&itarget
  op
  let vebs[k] = {vdd} - v(b)
  let ecs[k] = abs(i(VEL) - itarget) / itarget
  let k = k + 1
end

* least-squares line of ln(IC) against VEB
let lnic = ln(targets)
let n = 25
let sx = n * mean(vebs)
let sy = n * mean(lnic)
let sxx = n * mean(vebs * vebs)
let sxy = n * mean(vebs * lnic)
let slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
let icept = (sy - slope * sx) / n
let resid = lnic - (icept + slope * vebs)
let devmax = vecmax(abs(resid))
let dev_pct = 100 * (exp(devmax) - 1)
let vt_mv = 1000 / slope

* spot values
let veb_200n = vebs[0]
let veb_1u = vebs[7]
let veb_10u = vebs[17]
let veb_50u = vebs[24]
echo "veb_200n_v = $&veb_200n"
echo "veb_1u_v = $&veb_1u"
echo "veb_10u_v = $&veb_10u"
echo "veb_50u_v = $&veb_50u"
echo "log_dev_pct = $&dev_pct"
echo "vt_fit_mv = $&vt_mv"
let ec_log = 100 * vecmax(ecs)
echo "ec_log_pct = $&ec_log"

* integrator kind at IU
op
let veb_int = v(e) - v(bi)
let ec_int = 100 * abs(i(VCI) - 1.5u) / 1.5u
echo "veb_int_iu_v = $&veb_int"
echo "ec_int_pct = $&ec_int"
.endc
.end
