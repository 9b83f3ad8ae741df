* conveyor_pd: keep-alive in power-down, supply and sense level
* ---------------------------------------------------------------------------
* conveyor_pd.sp  power-down current and parked sense node
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vcomp  vcomp  0      {vdd}
Vpd0   pd0    0      pwl(0 0 1u 0 1.01u {vdd})
Rpd    pd0    pd     1k

* The bias block turns off with PD, so VSET falls to zero and IB stops.
Vset0  vset0  0      pwl(0 0.4 1u 0.4 1.01u 0)
Rset   vset0  vset   10k
Ib     ibs    ib     pwl(0 1.5u 1u 1.5u 1.01u 0)
Vib    ibs    0      {vdd}

* ---------------------------------------------------------------------------
* Replica source and compressor stand-in
* ---------------------------------------------------------------------------
Isrc   sense  0      200n
Rsrc   sense  0      10meg
Csrc   sense  0      2p
Vxm    vcomp  xs     0
XMX    x      x      xs     xs     sg13_lv_pmos w=20u l=0.5u ad=6.8p as=6.8p pd=40.68u ps=40.68u
Cx     x      0      0.1p

Xdut   vdd 0 sense x vset ib pd cgg cgg shelt_conveyor

.control
set num_threads=1

* vector() counts up from zero, so every entry is cleared and a point is
* only counted once its run has been measured
let supply   = vector(2) * 0
let error    = vector(2) * 0
let ripple   = vector(2) * 0
let measured = vector(2) * 0
let k = 0

* PD rises at 1 us, judged over the last 10 us of 40 us on a 10 ns grid
foreach input 200n 50u
  alter isrc dc = $input
  tran 10n 40u
  linearize v(sense) i(vdd) i(vcomp)
  let first     = length(time) - 1001
  let last      = length(time) - 1
  let window    = v(sense)[first,last]
  let drawn     = -i(vdd)[first,last] - i(vcomp)[first,last]
  let level     = mean(window)
  let supply[k] = (mean(drawn) - $input - level / 10e6) * 1e6
  let error[k]  = abs(level - 0.4) * 1e3
  let swing     = (vecmax(window) - vecmin(window)) * 1e3
  let ripple[k] = swing
  let current   = supply[k]
  let measured[k] = 1
  echo "input $input: sense at $&level V, swing $&swing mV, supply $&current uA"
  let k = k + 1
end

if vecmin(measured) > 0
  let ipd_ua            = vecmax(supply)
  let sense_pd_err_mv   = vecmax(error)
  let sense_pd_swing_mv = vecmax(ripple)
  echo "ipd_ua = $&ipd_ua"
  echo "sense_pd_err_mv = $&sense_pd_err_mv"
  echo "sense_pd_swing_mv = $&sense_pd_swing_mv"
else
  echo "power-down figures not given: a run was not measured"
end
.endc
.end
