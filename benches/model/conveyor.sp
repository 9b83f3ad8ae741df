* conveyor.sp  operating point of the conveyor at 1 uA
* ---------------------------------------------------------------------------
* X is held at the core's level and VSET and IB come from the bias run. The
* operating point seeds the whole-path run.
Vdd    vdd      0        {vdd}
Vset   vset     0        {vset}
Iconv  vdd      ib_conv  {ib_conv}
Vbn    bias_n   0        0
Vx     x        0        {vx}
Isrc   sense    0        {isrc}
Rsrc   sense    0        10meg
Csrc   sense    0        2p
XCONV  vdd 0 sense x vset ib_conv bias_n servo servo shelt_conveyor

.control
set num_threads=1
set wr_singlescale
op
wrdata conveyor.dat v(sense) v(servo) i(vx)
wrnodev conveyor.ns
.endc
.end
