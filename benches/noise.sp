* noise.sp  input-referred noise of the whole path at 1 uA, 1 kHz to 1 MHz
.include ../cells/shelt.spice
.include include/seq_ready.spice
.option method=gear reltol=1e-4

Vdd   vdd  0    {vdd}
VPD   pdin 0    0
RPD   pdin pd   1k
VCLK  clkin 0   0
RCLK  clkin clk 100
ISRC  sense 0   dc 1u ac 1
RSRC  sense 0   10meg
CSRC  sense 0   2p
COUT  out  0    1p
XDUT  vdd  0    sense out pd clk ready shelt

* the sequencer is static here, so .noise on the READY state is the
* estimate for the clocked circuit
.control
set num_threads=1

* operating point, with a settled 100 us transient from zero as the last
* resort (doc/failures/dc_operating_point.md)
optran 1 1 1 100n 100u 0
op
noise v(out) ISRC dec 20 1e3 1e6
wrdata noise_density.dat noise1.inoise_spectrum
setplot noise2
let in_rms = inoise_total * 1e9
let out_rms = onoise_total * 1e6
echo "in_rms_na = $&in_rms"
echo "out_rms_uv = $&out_rms"
.endc
.end
