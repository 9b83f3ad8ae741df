* SHELT bias DC characteristics
* ---------------------------------------------------------------------------
* bias_dc.sp  supply, output-voltage and temperature dependence
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply and enable
* ---------------------------------------------------------------------------
* BIAS_EN follows VDD so that the supply sweep never leaves the power-down
* switches half on.
vdd     vdd      0        {vdd}
ren     vdd      en       1k

* ---------------------------------------------------------------------------
* Bias block
* ---------------------------------------------------------------------------
* IB_CORE and IB_CONV feed their diodes. IB_PRE is held by vpre, which sweeps
* the receiving diode voltage.
xbias   vdd 0 en ib_core ib_pre ib_conv vset loop loop shelt_bias

vcore   ib_core  core     0
xcore   core     core     0 0 sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
vpre    ib_pre   0        0.45
xconv   ib_conv  ib_conv  0 0 sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cvset   vset     0        10f


* ---------------------------------------------------------------------------
* Runs
* ---------------------------------------------------------------------------
* The figures come from scripts/bias_dc_post.tcl. The temperature sweep runs last because
* it leaves the circuit at its final temperature.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata dc_op.txt i(vcore) v(vset)
dc vpre 0.3 0.6 0.025
wrdata dc_pin.txt i(vpre) i(vcore)
dc vdd 1.08 1.32 0.02
wrdata dc_supply.txt i(vcore)
dc temp 0 85 2.5
wrdata dc_temperature.txt v(vset)
.endc
.end
