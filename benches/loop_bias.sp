* SHELT bias beta-multiplier loop gain
* ---------------------------------------------------------------------------
* loop_bias.sp  loop gain of the beta multiplier at LOOPA/LOOPB
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply and enable
* ---------------------------------------------------------------------------
vdd     vdd      0        {vdd}
ven     en_drive 0        {vdd}
ren     en_drive en       1k

* ---------------------------------------------------------------------------
* Bias block with its receiving diodes
* ---------------------------------------------------------------------------
xbias   vdd 0 en ib_core ib_pre ib_conv vset loopa loopb shelt_bias

vcore   ib_core  core     0
ccore   core     0        50f
xcore   core     core     0 0 sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cpre    ib_pre   0        50f
xpre    ib_pre   ib_pre   0 0 sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cconv   ib_conv  0        50f
xconv   ib_conv  ib_conv  0 0 sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cvset   vset     0        10f

* ---------------------------------------------------------------------------
* Loop break
* ---------------------------------------------------------------------------
* vinj joins LOOPA to LOOPB at DC and carries the series injection. iinj is
* the shunt injection of the second run.
vinj    loopb    loopa    dc 0 ac 1
iinj    0        loopa    dc 0 ac 0

* scripts/loop_bias_post.tcl refuses a result taken with the core current
* missing.

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* The figures come from scripts/loop_bias_post.tcl. The beta multiplier is positive
* feedback with a DC loop gain near -9.5 dB and normally has no unity
* crossing, in which case pm_deg is printed as 180.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata loop_op.txt i(vcore)
ac dec 40 1k 10g
wrdata loop_voltage.txt v(loopa) v(loopb)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1k 10g
wrdata loop_current.txt i(vinj)
.endc
.end
