* core_cap.sp  capacitance of the state nodes at 1 uA
* ---------------------------------------------------------------------------
* The core as in the sweep, started from its state at 1 uA. A unit AC
* current into each state node reads its capacitance above the cutoff,
* where the elements' conductance is small against it.
Vdd    vdd      0        {vdd}
Iib    vdd      ib_core  {ib_core}
Iin    x        0        {iin}
Iv1    0        v1       dc 0 ac 0
Iv2    0        v2       dc 0 ac 0
XCORE  vdd 0 x x x out ib_core vdd vdd 0 vdd v1 v2 b2 b2 b3 b3 shelt_core

.control
set num_threads=1
set wr_singlescale
alter Iv1 ac = 1
ac dec 5 3e7 1e8
wrdata core_v1.dat v(v1)
alter Iv1 ac = 0
alter Iv2 ac = 1
ac dec 5 3e7 1e8
wrdata core_v2.dat v(v2)
.endc
.end
