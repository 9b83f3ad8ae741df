* thd.sp  distortion run of the Verilog-A model
* ---------------------------------------------------------------------------
* A sine of thd_amplitude on thd_dc at thd_freq; the .tran card comes with
* the parameters. Tolerances are tight because the harmonics lie 60 to
* 100 dB under the fundamental.
Vdd    vdd      0        {vdd}
Vpd    pdin     0        0
Rpd    pdin     pd       1k
Vclk   clkin    0        0
Rclk   clkin    clk      100
Isrc   sense    0        sin({thd_dc} {thd_amplitude} {thd_freq})
Rsrc   sense    0        10meg
Csrc   sense    0        2p
Cout   out      0        1p
NDUT   vdd 0 sense out pd clk ready shelt_fit

.control
set num_threads=1
set wr_singlescale
option reltol=1e-6 abstol=1e-15 vntol=1e-9
run
wrdata thd.dat v(out)
.endc
.end
