* core_dc.sp  core transfer and node levels with an ideal input sink
.include ../cells/shelt_core.spice
.option method=gear reltol=1e-4

Vdd   vdd 0 {vdd}
IIB   vdd ib 7.5u
IIN   x   0  1u
XCORE vdd 0 x x x out ib vdd vdd 0 vdd v1 v2 b2 b2 b3 b3 shelt_core

* reference copy of the load, to turn OUT back into a current
IREF  0   rref 100u
XREF  rref 0 vdd shelt_load

.control
set num_threads=1
let rload = 0
foreach iin 200n 1u 10u 50u
  alter IIN dc = $iin
  op
  let rload = v(rref) / 100u
  let gain = v(out) / rload / $iin
  let gain_err = 100 * abs(gain / 2 - 1)
  let x_v = v(x)
  let v1_headroom = v(vdd) - v(v1)
  let v2_headroom = v(vdd) - v(v2)
  let out_v = v(out)
  let idd = -i(Vdd) * 1e6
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
