# SHELT noise contributors

## 1 Method

The noise bench (benches/noise.sp) runs .noise on the whole path at 1 uA input, from 1 kHz to 1 MHz, with the sequencer held in READY. For the table below the same deck was rerun with one summary point per decade (`noise v(out) ISRC dec 20 1e3 1e6 1`), and `print all` of the noise2 plot gave each device's integrated output noise, split by noise kind. The kinds of each device were summed in power. The figures are from the schematic at the commit that carries this note; nothing is extracted.

## 2 Largest contributors at 1 uA

The ten largest devices are listed below as shares of the output noise power. The input-referred total was 3.57 nA rms at tt and 4.45 nA rms at slow, against 3 nA.

| Device (instance in shelt) | Function                                       | tt, % | slow, % |
|----------------------------|------------------------------------------------|-------|---------|
| xcore.xexp.xtf.xmu         | level-shift source of the feedback element     | 6.1   | 6.0     |
| xcore.xmrp                 | PB unit feeding the NS and NC references       | 5.8   | 6.0     |
| xcore.xcomp.xte.xmu        | level-shift source of the compressor element   | 5.5   | 5.9     |
| xcore.xint2.xts.xmb        | follower sink of integrator 2's level shift    | 5.1   | 5.6     |
| xcore.xint2.xts.xmf        | follower of integrator 2's level shift         | 5.0   | 5.5     |
| xcore.xint2.xts.xm0        | output device of integrator 2's level shift    | 3.8   | 4.3     |
| xcore.xmr                  | NS reference diode                             | 3.4   | 3.5     |
| xcore.xexp.xrl.xrl         | rppd load, 5 kohm then (4.4 kohm now)          | 3.3   | below 3 |
| xbias.xmv                  | VSET source of the bias block                  | 3.1   | below 3 |
| xcore.xint2.xms            | sink of integrator 2's level shift             | 3.1   | 3.3     |
| xcore.xrpb                 | PB line filter resistor                        | below 3 | 3.1   |
| xcore.xint2.xta.xmb        | follower sink of integrator 2's input element  | below 3 | 3.0   |

## 3 Reading

The noise is now spread over the elements. Before the bias lines were filtered, the bias block and the line diodes gave about half of the output noise power (the beta multiplier's diode alone 11.5 % at tt), and the bias-block share rose to two thirds when the lines were first driven by five and eight units of IU without a filter. Common noise on IU does not cancel in the loop above the cutoff, because it moves the level shifts at once and the states only through C1 and C2, so the NB and PB lines are low-passed near 60 kHz by rppd resistors into their own gate capacitance. The resistors' own noise lies below that corner, where it moves IU slowly and cancels in the loop.

What is left is set by the element currents. The log elements' level-shift sources (MU, then 6 IU through 22 kohm, now 4 IU) cannot be made quieter by a longer device, because at the fast corner and 200 nA they already run with about 0.1 V across them. Integrator 2's level shift, whose noise reaches the output with the least filtering, gives about a fifth of the power. Its follower and sink would halve their share at twice their current, and the integrator devices as a whole fall with more IU and C1 and C2 scaled to keep the cutoff. Neither has been done; the noise row stays open in signoff/pending.
