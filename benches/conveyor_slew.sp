* conveyor_slew: gate slew on input current steps
* ---------------------------------------------------------------------------
* conveyor_slew.sp  slew of the common-gate gate between 1 and 50 uA
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vcomp  vcomp  0      {vdd}
Vset0  vset0  0      0.4
Rset   vset0  vset   10k
Vpd0   pd0    0      0
Rpd    pd0    pd     1k
Ib     ibs    ib     1.5u
Vib    ibs    0      {vdd}

* ---------------------------------------------------------------------------
* Replica source and compressor stand-in
* ---------------------------------------------------------------------------
Isrc   sense  0      pwl(0 1u 2u 1u 2.01u 50u 7u 50u 7.01u 1u)
Rsrc   sense  0      10meg
Csrc   sense  0      2p
Vxm    vcomp  xs     0
XMX    x      x      xs     xs     sg13_lv_pmos w=20u l=0.5u ad=6.8p as=6.8p pd=40.68u ps=40.68u
Cx     x      0      0.1p

Xdut   vdd 0 sense x vset ib pd cgg cgg shelt_conveyor

.control
set num_threads=1

* Steepest gate movement on each edge, on a 2 ns grid. The first 20 ns after
* each input edge are skipped, because they hold the capacitive feedthrough
* of the 2 pF source rather than the servo.
tran 2n 12u
linearize v(cgg)
let rate  = deriv(v(cgg)) / 1e6
let rise  = vecmax(rate[1010,3490])
let fall  = -vecmin(rate[3510,5990])
echo "steepest gate movement: rising $&rise V/us, falling $&fall V/us"
if rise > 0
  if fall > 0
    let slew_vus = rise
    if fall < rise
      let slew_vus = fall
    end
    echo "slew_vus = $&slew_vus"
  end
end
.endc
.end
