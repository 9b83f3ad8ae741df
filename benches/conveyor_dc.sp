* conveyor_dc: sense-node error, gate levels, supply and gain at DC
* ---------------------------------------------------------------------------
* conveyor_dc.sp  DC levels and transfer of the input conveyor
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vcomp  vcomp  0      {vdd}
Vset0  vset0  0      0.4
Rset   vset0  vset   10k
Vpd0   pd0    0      0
Rpd    pd0    pd     1k
Ib     ibs    ib     1.5u
Vib    ibs    0      {vdd}

* ---------------------------------------------------------------------------
* Replica source and compressor stand-in
* ---------------------------------------------------------------------------
Isrc   sense  0      1u
Rsrc   sense  0      10meg
Csrc   sense  0      2p
Vxm    vcomp  xs     0
XMX    x      x      xs     xs     sg13_lv_pmos w=20u l=0.5u ad=6.8p as=6.8p pd=40.68u ps=40.68u
Cx     x      0      0.1p

Xdut   vdd 0 sense x vset ib pd cgg cgg shelt_conveyor

.control
set num_threads=1
compose currents values 200n 1u 3u 10u 30u 50u
let error    = vector(6) * 0
let gate     = vector(6) * 0
let drain    = vector(6) * 0
let gain     = vector(6) * 0
let supply   = vector(6) * 0
let measured = vector(6) * 0
let k = 0

* the transfer is judged against ISRC + 0.4 V / 10 Mohm
while k < 6
  alter isrc dc = currents[k]
  op
  let ideal     = currents[k] + 0.4 / 10e6
  let delivered = currents[k] + v(sense) / 10e6
  let error[k]  = abs(v(sense) - v(vset)) * 1e3
  let gate[k]   = v(cgg)
  let drain[k]  = v(x)
  let gain[k]   = abs(i(vxm) / ideal - 1) * 100
  let supply[k] = (-i(vdd) - i(vcomp) - delivered) * 1e6
  let point     = currents[k]
  let sense     = v(sense)
  let level     = v(cgg)
  let node      = v(x)
  let percent   = (i(vxm) / ideal - 1) * 100
  let measured[k] = 1
  echo "ISRC $&point A: SENSE $&sense V, CGG $&level V, X $&node V, X current off by $&percent %"
  let k = k + 1
end

let sense_err_mv   = vecmax(error)
let cgg_max_v      = vecmax(gate)
let cgg_min_v      = vecmin(gate)
let x_min_v        = vecmin(drain)
let idd_ua_10u     = supply[3]
let x_gain_err_pct = vecmax(gain)
if vecmin(measured) > 0
  echo "sense_err_mv = $&sense_err_mv"
  echo "cgg_max_v = $&cgg_max_v"
  echo "cgg_min_v = $&cgg_min_v"
  echo "x_min_v = $&x_min_v"
  echo "idd_ua_10u = $&idd_ua_10u"
  echo "x_gain_err_pct = $&x_gain_err_pct"
else
  echo "DC figures not given: a point was not measured"
end
.endc
.end
