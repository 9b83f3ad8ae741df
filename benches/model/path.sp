* path.sp  whole front end at 1 uA: response and input noise
* ---------------------------------------------------------------------------
* The operating point is seeded from the block runs. From zero, Newton's
* method and gmin stepping fail on this circuit, and at the slow corner
* source stepping fails too and the transient fallback takes a minute.
Vdd    vdd      0        {vdd}
Vpd    pdin     0        0
Rpd    pdin     pd       1k
Vclk   clkin    0        0
Rclk   clkin    clk      100
Isrc   sense    0        dc {isrc} ac 1
Rsrc   sense    0        10meg
Csrc   sense    0        2p
Cout   out      0        1p
XDUT   vdd 0 sense out pd clk ready shelt

.control
set num_threads=1
set wr_singlescale
op
wrdata path_op.dat v(out) v(sense) v(xdut.x)
ac dec 40 1e4 1e7
let response = v(out)
wrdata path_ac.dat response
noise v(out) Isrc dec 2 1e3 1e5
setplot noise1
wrdata path_noise.dat inoise_spectrum
.endc
.end
