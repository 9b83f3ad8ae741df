* gain.sp  loop gain of every loop, from the seeded operating point

.control
set num_threads=1
set wr_singlescale

* the seeded operating point, which must be the unseeded one
op
wrdata loop_seeded.dat v(x) v(sense) v(cgg) v(vset) v(ib_core) v(v1) v(v2) v(b2) v(b3) v(out)

set names  = ( bia   srv   cmp fb s1  s2  )
set anodes = ( loopa servo x   x  b2f b3f )
set bnodes = ( loopb cgg   xb  fb b2  b3  )

* each ac solves its own operating point, from the seeds
foreach index 1 2 3 4 5 6
  set name = $names[$index]
  set anode = $anodes[$index]
  set bnode = $bnodes[$index]

  * voltage injection
  alter vi$name ac = 1
  ac dec 20 1e3 1e9
  let tv = -v($anode) / v($bnode)
  set vplot = $curplot
  alter vi$name ac = 0

  * current injection
  alter ii$name ac = 1
  ac dec 20 1e3 1e9
  let id = i(vi$name)
  let ti = id / (1 - id)
  alter ii$name ac = 0

  let tvc = {$vplot}.tv
  let tloop = (tvc * ti - 1) / (tvc + ti + 2)
  wrdata loop_{$name}.dat tloop
end
.endc
.end
