* bias.sp  operating point of the bias block under its loads
* ---------------------------------------------------------------------------
* The bias outputs feed copies of the inputs that receive them in the top
* cell: the core's two-unit NB stack, the conveyor's IB diode and the
* precharge's IB diode. Nets carry the top cell's names, so that the
* operating point can seed the whole-path run.
Vdd    vdd      0        {vdd}
Ren    vdd      bias_en  1k
XBIAS  vdd 0 bias_en ib_core ib_pre ib_conv vset loop loop shelt_bias

Vcore  ib_core  core     0
XMNC   core     core     nbd   0  sg13_lv_nmos w=2u ng=2 l=4u ad=0.68p as=0.68p pd=4.7u ps=4.7u
XMNB   nbd      nbd      0     0  sg13_lv_nmos w=4u ng=2 l=8u ad=1.4p as=1.4p pd=9u ps=9u
Vconv  ib_conv  conv     0
XMCV   conv     conv     0     0  sg13_lv_nmos w=5.1u l=0.5u ng=3 ad=1.224p as=1.224p pd=8.24u ps=8.24u
Vpre   ib_pre   pre      0
XMPR   pre      pre      0     0  sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.7u ps=4.7u
Cset   vset     0        10f

.control
set num_threads=1
set wr_singlescale
op
wrdata bias.dat i(vcore) i(vconv) v(vset)
wrnodev bias.ns
.endc
.end
