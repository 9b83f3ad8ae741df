* model.sp  the Verilog-A model under the front end's bench
* ---------------------------------------------------------------------------
* Source, load and control pins as in the transistor benches, at 1 uA.
Vdd    vdd      0        {vdd}
Vpd    pdin     0        0
Rpd    pdin     pd       1k
Vclk   clkin    0        0
Rclk   clkin    clk      100
Isrc   sense    0        dc {isrc} ac 1
Rsrc   sense    0        10meg
Csrc   sense    0        2p
Cout   out      0        1p
NDUT   vdd 0 sense out pd clk ready shelt_fit

.control
set num_threads=1
set wr_singlescale
op
wrdata model_op.dat v(out) v(sense)
ac dec 40 1e4 1e7
let response = v(out)
wrdata model_ac.dat response
noise v(out) Isrc dec 20 1e3 1e6
setplot noise2
let in_rms = inoise_total
wrdata model_noise.dat in_rms
.endc
.end
