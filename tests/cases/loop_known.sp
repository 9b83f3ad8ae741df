* Loop with a known gain for the double-injection measurement
* ---------------------------------------------------------------------------
* loop_known.sp  transconductor loop with a heavily loaded break
* ---------------------------------------------------------------------------
* T = 15 uS / (YA + YB), YA = 40 uS + s 1 pF, YB = 1 uS + s 2 pF

ga      loopa    0        loopb 0 15u
ra      loopa    0        25k
ca      loopa    0        1p
rb      loopb    0        1meg
cb      loopb    0        2p

vinj    loopb    loopa    dc 0 ac 1
iinj    0        loopa    dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 1k 1g
wrdata loop_voltage.txt v(loopa) v(loopb)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 10 1k 1g
wrdata loop_current.txt i(vinj)
.endc
.end
