* core_dc.sp  core transfer and node levels with an ideal input sink
.include ../cells/shelt_core.spice
.option method=gear reltol=1e-4

Vdd   vdd 0 {vdd}
IIB   vdd ib 3u
IIN   x   0  1u
XCORE vdd 0 x x x out ib vdd vdd 0 vdd v1 v2 b2 b2 b3 b3 shelt_core

* reference copy of the load, to turn OUT back into a current
IREF  0   rref 100u
XREF  rref 0 vdd shelt_load

.control
set num_threads=1

* One sweep in 100 nA steps, so each point starts from its neighbour's
* solution; single operating points failed at the slow corner on the
* extracted core.
dc IIN 100n 50u 100n
if length(v(out)) <> 500
  echo "dc sweep incomplete"
  quit 1
end
let rload = v(rref) / 100u
foreach iin 200n 1u 10u 50u
  let k = floor($iin / 100n - 0.5)
  let gain = v(out)[k] / rload[k] / $iin
  let gain_err = 100 * abs(gain / 2 - 1)
  let x_v = v(x)[k]
  let v1_headroom = v(vdd)[k] - v(v1)[k]
  let v2_headroom = v(vdd)[k] - v(v2)[k]
  let out_v = v(out)[k]
  let idd = -i(Vdd)[k] * 1e6
  echo "gain_$iin = $&gain"
  echo "gain_err_pct = $&gain_err"
  echo "x_v = $&x_v"
  echo "state_headroom_v = $&v1_headroom"
  echo "state_headroom_v = $&v2_headroom"
  echo "out_v = $&out_v"
  echo "idd_ua = $&idd"
end
.endc
.end
