* conveyor_ac: input-to-X current bandwidth at 1 uA and 50 uA
* ---------------------------------------------------------------------------
* conveyor_ac.sp  small-signal current transfer from SENSE to X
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
Isrc   sense  0      dc 1u ac 1
Rsrc   sense  0      10meg
Csrc   sense  0      2p
Vxm    vcomp  xs     0
XMX    x      x      xs     xs     sg13_lv_pmos w=20u l=0.5u ad=6.8p as=6.8p pd=40.68u ps=40.68u
Cx     x      0      0.1p

Xdut   vdd 0 sense x vset ib pd cgg cgg shelt_conveyor

.control
set num_threads=1
let corner   = vector(2) * 0 - 1
let lift     = vector(2) * 0
let measured = vector(2) * 0
let k = 0

* -3 dB of I(X) per unit ISRC against its value at 1 kHz, by log interpolation
foreach input 1u 50u
  alter isrc dc = $input
  ac dec 100 1k 1g
  let gain = abs(i(vxm)) / abs(i(vxm)[0])
  let f    = real(frequency)
  let n    = length(gain)
  let fin  = -1
  let i    = 1
  while i < n
    if gain[i] < 0.70711
      let w   = (ln(gain[i - 1]) - ln(0.70711)) / (ln(gain[i - 1]) - ln(gain[i]))
      let fin = exp(ln(f[i - 1]) + w * (ln(f[i]) - ln(f[i - 1])))
      break
    end
    let i = i + 1
  end
  let corner[k] = fin / 1e6
  let lift[k]   = 20 * log10(vecmax(gain))
  let measured[k] = 1
  if fin < 0
    echo "input $input: no -3 dB point below 1 GHz"
  end
  let k = k + 1
end

let fin_1u_mhz      = corner[0]
let fin_50u_mhz     = corner[1]
let fin_1u_peak_db  = lift[0]
let fin_50u_peak_db = lift[1]
if fin_1u_mhz > 0
  echo "fin_1u_mhz = $&fin_1u_mhz"
end
if fin_50u_mhz > 0
  echo "fin_50u_mhz = $&fin_50u_mhz"
end
if vecmin(measured) > 0
  echo "fin_1u_peak_db = $&fin_1u_peak_db"
  echo "fin_50u_peak_db = $&fin_50u_peak_db"
end
.endc
.end
