* core_ac  cutoff of the core alone
.include ../cells/shelt_core.spice
.option method=gear reltol=1e-4
Vdd   vdd 0 {vdd}
IIB   vdd ib 7.5u
IIN   x   0  dc 1u ac 1
XCORE vdd 0 x x x out ib vdd vdd 0 vdd v1 v2 b2 b2 b3 b3 shelt_core
.control
set num_threads=1
foreach cur 1e-6 3e-6 1e-5 3e-5
  alter IIN dc = $cur
  ac dec 40 1e4 1e8
  let g = mag(v(out))/5000
  let g0 = g[0]
  let gdb = db(g/g0)
  meas ac fc when gdb=-3.0103
  echo "cur=$cur g0=$&g0 fc=$&fc"
  destroy
end
.endc
.end
