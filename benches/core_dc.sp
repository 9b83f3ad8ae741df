* core_dc.sp  core transfer and node levels with an ideal input sink
.include ../cells/shelt_core.spice
.option method=gear reltol=1e-4

Vdd   vdd 0 {vdd}
IIB   vdd ib 1.5u
IIN   x   0  1u
XCORE vdd 0 x x x out ib vdd vdd v1 v2 b2 b2 b3 b3 shelt_core

.control
set num_threads=1
let currents = vector(6)
let currents[0] = 200n
let currents[1] = 1u
let currents[2] = 3u
let currents[3] = 10u
let currents[4] = 30u
let currents[5] = 50u
let k = 0
let errmax = 0
while k < 6
  let iin = currents[k]
  alter IIN dc = $&iin
  op
  let gain = v(out) / 5000 / iin
  let vx = v(x)
  let vv1 = v(v1)
  let vv2 = v(v2)
  let vb2 = v(b2)
  let vb3 = v(b3)
  let iout = v(out)/5000
  echo "iin=$&iin gain=$&gain x=$&vx v1=$&vv1 v2=$&vv2 b2=$&vb2 b3=$&vb3 idd=" 
  print -i(Vdd)
  let k = k + 1
end
.endc
.end
