* core_sweep.sp  DC gain of the core at 1 uA
* ---------------------------------------------------------------------------
* IB_CORE and the input are ideal sources, IB_CORE at the bias block's
* value. A single operating point at 1 uA fails at the slow corner, so the
* input is swept up from 100 nA in 100 nA steps, each point starting from
* the last, and the state at 1 uA is kept for the runs that follow.
Vdd    vdd      0        {vdd}
Iib    vdd      ib_core  {ib_core}
Iin    x        0        0
XCORE  vdd 0 x x x out ib_core vdd vdd 0 vdd v1 v2 b2 b2 b3 b3 shelt_core

* reference copy of the load, to turn OUT back into a current
Iref   0        rref     100u
XREF   rref     0        vdd      shelt_load

.control
set num_threads=1
set wr_singlescale
dc Iin 100n 1u 100n
wrdata core_sweep.dat v(out) v(rref) v(x)
wrnodev core.ns
.endc
.end
