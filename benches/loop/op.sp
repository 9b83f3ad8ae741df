* op.sp  operating point of the split front end, unseeded

.control
set num_threads=1
set wr_singlescale

* Newton, gmin and source stepping, then a settled 100 us transient from
* zero as the last resort (doc/failures/dc_operating_point.md)
optran 1 1 1 100n 100u 0
op
wrdata loop_op.dat v(x) v(sense) v(cgg) v(vset) v(ib_core) v(v1) v(v2) v(b2) v(b3) v(out)
wrnodev loop_op.ns
.endc
.end
