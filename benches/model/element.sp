* element.sp  VEB of both element kinds for the model's laws
* ---------------------------------------------------------------------------
* The bias lines copy the core's NB and PB diodes at their own currents.
* One sweep variable moves the log kind from 80 nA to 32 uA, which covers
* the elements' Iin / 2 over the input range, and the integrator kind from
* 0.47 to 2.1 IU.
Vdd    vdd   0     {vdd}
Inb    vdd   nb    {2 * iu}
XMNB   nb    nb    0     0    sg13_lv_nmos w=4u ng=2 l=8u ad=1.4p as=1.4p pd=9u ps=9u
Ipb    pb    0     {8 * iu}
XMPB   pb    pb    vdd   vdd  sg13_lv_pmos w=96u ng=12 l=4u ad=33p as=33p pd=195u ps=195u
Vsel   sel   0     0

* log kind, diode-connected as in the compressor
XLOG   vdd   x     x     nb   pb  vdd vdd vdd 0 shelt_te
Vlog   x     xs    0
Blog   xs    0     I = 80n * exp(v(sel))

* integrator kind as the input element, B at the compressor's level
XINT   e     bi    0     nb   vdd 0 shelt_te_int
Vint   es    e     0
Bint   vdd   es    I = {iu} * exp((v(sel) - 3) / 4)
Vbi    bi    0     {vdd - 0.34}

.control
set num_threads=1
set wr_singlescale
dc Vsel 0 6 0.25
let veb_log = v(vdd) - v(x)
let veb_int = v(e) - v(bi)
wrdata element.dat i(vlog) veb_log i(vint) veb_int
.endc
.end
