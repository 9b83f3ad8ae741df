* loop.sp  loop gain of every feedback loop at ISRC = 0, 200 nA and 50 uA
.include ../cells/shelt_core.spice
.include ../cells/shelt_precharge.spice
.include include/seq_ready.spice
.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* The front end as in the top cell, with every loop split at its port pair
* ---------------------------------------------------------------------------
* Each pair carries a series voltage injector and a shunt current injector
* (both zero at DC); the loop gain is combined from the two injections.
Vdd   vdd  0    {vdd}
VCLK  clk  0    0
VPD   pd   0    0
XSEQ  vdd  0    clk pd bias_en pre pre_n ready park_n shelt_sequencer
XINV  bias_n bias_en vdd 0 sg13g2_inv_1
XBIAS vdd  0    bias_en ib_core ib_pre ib_conv vset loopa loopb shelt_bias
XCONV vdd  0    sense x vset ib_conv bias_n servo cgg shelt_conveyor
XCORE vdd  0    x xb fb out ib_core bias_en park_n pre pre_n v1 v2 b2 b2f b3 b3f shelt_core
XPRE  vdd  0    x pre pre_n park_n v1 v2 ib_pre shelt_precharge

ISRC  sense 0   0
RSRC  sense 0   10meg
CSRC  sense 0   2p
COUT  out  0    1p

* injector pairs: voltage from the driving side A to the driven side B,
* current into B
VIbia loopb loopa dc 0 ac 0
IIbia 0     loopb dc 0 ac 0
VIsrv cgg   servo dc 0 ac 0
IIsrv 0     cgg   dc 0 ac 0
VIcmp xb    x     dc 0 ac 0
IIcmp 0     xb    dc 0 ac 0
VIfb   fb    x     dc 0 ac 0
IIfb   0     fb    dc 0 ac 0
VIs1   b2    b2f   dc 0 ac 0
IIs1   0     b2    dc 0 ac 0
VIs2   b3    b3f   dc 0 ac 0
IIs2   0     b3    dc 0 ac 0

.control
set num_threads=1
set wr_singlescale

* operating point, with a settled 100 us transient from zero as the last
* resort (doc/failures/dc_operating_point.md)
optran 1 1 1 100n 100u 0

set names  = ( bia   srv   cmp fb s1  s2  )
set anodes = ( loopa servo x   x  b2f b3f )
set bnodes = ( loopb cgg   xb  fb b2  b3  )
set points = ( 0 200n 50u )

* each ac solves its own operating point
foreach point $points
  alter ISRC dc = $point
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
    wrdata loop_{$name}_{$point}.dat tloop
  end
end
.endc
.end
