* loop_conveyor: servo loop gain at the common-gate gate by double injection
* ---------------------------------------------------------------------------
* loop_conveyor.sp  phase margin of the conveyor servo loop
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
Isrc   sense  0      0
Rsrc   sense  0      10meg
Csrc   sense  0      2p
Vxm    vcomp  xs     0
XMX    x      x      xs     xs     sg13_lv_pmos w=20u l=0.5u ad=6.8p as=6.8p pd=40.68u ps=40.68u
Cx     x      0      0.1p

* ---------------------------------------------------------------------------
* Loop break between the servo output and the common-gate gate
* ---------------------------------------------------------------------------
Vinj   cgg    servo  dc 0 ac 0
Iinj   0      cgg    dc 0 ac 0

Xdut   vdd 0 sense x vset ib pd servo cgg shelt_conveyor

.control
set num_threads=1
let margin   = vector(3) * 0
let crossing = vector(3) * 0 - 1
let k = 0

foreach input 0 200n 50u
  alter isrc dc = $input

* voltage injection
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 50 10 10g
  let tv = -v(servo) / v(cgg)
  set voltage_plot = $curplot

* current injection
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 50 10 10g
  let ti   = i(vinj) / (1 - i(vinj))
  let tv   = {$voltage_plot}.tv

* the two injections combined, which keeps the gate load on the servo output
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let gain = abs(loop)
  let phase = cph(loop) * 180 / pi
  let f    = real(frequency)

* first fall through unity, by log interpolation; the loop must be negative
* feedback at 10 Hz, with a positive real loop gain
  let n = length(gain)
  let fc = -1
  let pm = 0
  let i = 1
  let sign = real(loop[0])
  if gain[0] > 1
    if sign < 0
      let i = n
    end
    while i < n
      if gain[i] < 1
        let w  = ln(gain[i - 1]) / (ln(gain[i - 1]) - ln(gain[i]))
        let fc = exp(ln(f[i - 1]) + w * (ln(f[i]) - ln(f[i - 1])))
        let pm = 180 + phase[i - 1] + w * (phase[i] - phase[i - 1])
        break
      end
      let i = i + 1
    end
  end

* a second rise through unity voids the margin
  let again = 0
  if fc > 0
    while i < n
      if gain[i] > 1
        let again = f[i]
        break
      end
      let i = i + 1
    end
  end

  let dc_gain = gain[0]
  if sign < 0
    echo "at ISRC $input, positive feedback at 10 Hz, no margin given"
  end
  if fc < 0
    echo "at ISRC $input, no unity-gain crossing, loop gain $&dc_gain at 10 Hz"
  else
    if again > 0
      echo "at ISRC $input, loop gain rises through unity again at $&again Hz"
      let fc = -1
    else
      echo "at ISRC $input, crossing at $&fc Hz, margin $&pm deg, loop gain $&dc_gain at 10 Hz"
    end
  end
  let crossing[k] = fc
  let margin[k]   = pm
  let k = k + 1
end

let pm_0_deg    = margin[0]
let pm_200n_deg = margin[1]
let pm_50u_deg  = margin[2]
let pm_min_deg  = vecmin(margin)
if crossing[0] > 0
  echo "pm_0_deg = $&pm_0_deg"
end
if crossing[1] > 0
  echo "pm_200n_deg = $&pm_200n_deg"
end
if crossing[2] > 0
  echo "pm_50u_deg = $&pm_50u_deg"
end
if vecmin(crossing) > 0
  echo "pm_min_deg = $&pm_min_deg"
else
  echo "pm_min_deg not given: a loop has no valid unity-gain crossing"
end
.endc
.end
