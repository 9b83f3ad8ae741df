* SHELT bias start-up from power-down
* ---------------------------------------------------------------------------
* startup.sp  bias release to IB_CORE within 2% of final
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply and enable
* ---------------------------------------------------------------------------
vdd     vdd      0        {vdd}
ven     en_drive 0        pwl(0 0 100n 0 101n {vdd})
ren     en_drive en       1k

* ---------------------------------------------------------------------------
* Bias block with its receiving diodes
* ---------------------------------------------------------------------------
xbias   vdd 0 en ib_core ib_pre ib_conv vset loop loop shelt_bias

vcore   ib_core  core     0
ccore   core     0        50f
xcore   core     core     0 0 sg13_lv_nmos w=10u ng=5 l=2u ad=3.4p as=3.4p pd=21u ps=21u
cpre    ib_pre   0        50f
xpre    ib_pre   ib_pre   0 0 sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cconv   ib_conv  0        50f
xconv   ib_conv  ib_conv  0 0 sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cvset   vset     0        10f

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* The 10 us run gives the final value. The figures come from
* scripts/startup_post.tcl.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) i(vcore) i(vdd) v(vset)
tran 1n 10u 0 5n
wrdata startup.txt v(en) i(vcore) i(vdd) v(vset)
.endc
.end
