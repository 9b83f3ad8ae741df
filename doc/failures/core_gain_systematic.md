# Systematic DC gain error of the core

## Failure

The first cut's nominal DC transfer error used the whole 15 % budget before mismatch: 15.1 % at 200 nA (tt), 16.1 % at 3 uA (fast) and 6.5 % at 200 nA (slow) in the dc bench, and the core bench with an ideal IU gave a gain of 2.33 at 200 nA against 2.00.

## Cause

The core bench was split by current: the feedback current against the compressor's (Ifb/Icomp, which is 1 when B3 equals X) and the expander's unit current against the feedback element's. At tt and 200 nA Ifb/Icomp was 1.32, from B3 sitting 9.3 mV below X, and the expander gave 2.5 % more than the feedback element. Each integrator put about 4.7 mV between its level-shift output and its input. With ideal sources swapped in one at a time (core bench, tt), that offset came from three places:

| Source                                                     | Share of the 200 nA offset |
|------------------------------------------------------------|----------------------------|
| level-shift sink: its drain (CS) follows the state over 0.18 to 0.85 V across the corners, and a 2u/8u NMOS in this kit gains 15 to 25 % of current per volt of drain even at 64 um length | about 60 % |
| charge sources near saturation at 0.22 V, 4 % low            | about 20 %                 |
| input element's drain at VSS against the shift's at CS: the 1 um output device gains current with drain voltage | about 20 % |

The expander's output devices ran with 0.7 to 1.2 V of VSD against VEB (0.2 to 0.5 V) for the compressor and feedback elements.

## Fix

- The level-shift sinks are cascoded, and they and their reference copy PB units, so the sink-to-charge ratio is set by PMOS units alone (a 24u/8u PMOS holds its current within 0.5 % over 0.36 to 0.54 V). The reference is a copy of the sink (32u/16u) under a copy of its cascode, with the diode taken from the cascode's drain, and a second pair of PB units into a narrow diode (6u/4u) sets the cascode gates (NC). The sinks and the reference so share one drain voltage, NC less a cascode VGS, of 0.13 V (slow) to 0.19 V (fast), and a sink stays within 0.5 % of the reference down to CS = 0.18 V, which CS reaches at slow and 50 uA.
- The reference's feed is 1 % narrow (47.52u against 48u), which centres the gain between the corners.
- The integrator element's follower is long and narrow (4u/16u), which lowers its VEB and gives the charge sources 0.3 V or more.
- The four expander output devices share a PMOS cascode (160u/0.5u) whose gate follows B3 down by one NMOS VGS, so their drains sit within about 0.1 V of X. The unit-current ratio is now within 1.2 %.
- The charge units are 1.7 % wide (24.4u against 24u), which balances the input element's drain-induced current.
- The devices that set the gain's spread are enlarged at their own W/L (doc/gain_mismatch_contributors.md).

## Attempts

Each row is one recorded change, with the core's gain at 200 nA / 50 uA from the core bench with an ideal input sink (schematic; IU 1.5 uA at every corner in rows 0 and 1, and the corner's own IU of 1.5, 1.36 and 1.99 uA from row 2 on).

| Attempt | Change                                                            | tt             | slow           | fast           |
|---------|-------------------------------------------------------------------|----------------|----------------|----------------|
| 0       | first cut                                                         | 2.31 / 2.09    | 2.05 / 1.81    | 2.30 / 2.32    |
| 1       | integrator follower 2u/16u alone (charge headroom)                | 2.30 / 2.09    | 2.03 / 1.77    | 2.34 / 2.39    |
| 2       | sinks cascoded on a PB-fed Sooch reference (drain at IU x 70 kohm) | 2.21 / 2.09    | 2.14 / 2.02    | 2.10 / 2.17    |
| 3       | stacked-diode reference, 128u/4u cascodes, expander cascode       | 2.15 / 2.06    | 2.10 / 1.89    | 2.06 / 2.12    |
| 4       | charge units 24.4u, follower 3u/12u, cascodes 64u/2u              | 2.08 / 2.00    | 2.02 / 1.85    | 2.03 / 2.07    |
| 5       | sink drain from a narrow NC diode, reference diode on its cascode's drain | 2.11 / 2.02 | 2.05 / 1.96 | 2.07 / 2.11 |
| 6       | reference feed 47.52u (1 % less sink current)                     | 2.06 / 1.98    | 2.00 / 1.92    | 2.05 / 2.07    |
| 7       | integrator-kind follower and sink 4u/16u, log-kind follower 80u/1u and its sink 14u/5.6u | 2.05 / 1.98 | 2.00 / 1.91 | 2.04 / 2.05 |

From attempt 5 on, the figures come from the core bench as it now stands, with IU of 1.5 uA at every corner. On that bench the design of attempt 4 gives 2.08 / 2.00 (tt), 2.01 / 1.81 (slow) and 2.05 / 2.07 (fast).

The whole front end's DC transfer error (dc bench, `signoff sim signoff/shelt.toml dc`, schematic) moved as below. The worst is that of the 16 fixed-seed mismatch samples, and the cutoff shift is from the ac bench.

| After attempt | Worst of 16, tt / slow / fast, % | Nominal, tt / slow / fast, % | Cutoff shift, tt / slow / fast, % |
|---------------|----------------------------------|------------------------------|-----------------------------------|
| 4             | 17.2 / 17.7 / 15.6               | 3.6 / 5.3 / 5.1              | 9.1 / 17.7 / 7.7                  |
| 5             | not run                          | 5.0 / 3.4 / 6.9              | not run                           |
| 6             | not run                          | 2.6 / 3.4 / 4.4              | 9.0 / 8.9 / not run               |
| 7             | 9.2 / 8.1 / 11.0                 | 2.3 / 3.4 / 4.1              | 9.1 / 8.2 / 8.3                   |

Attempt 5 lifted the gain at tt and fast by 1.5 to 2 %, because with their drains at 0.13 to 0.19 V the sinks draw 0.3 to 1.2 % more than the reference there. Attempt 6 trims the reference's feed by that much. Three other resizings were simulated on top of attempt 6 and not kept. A two-finger replica with a two-finger diode in the log elements, and a 6u/24u integrator-kind follower, brought the worst of 16 to 9.3 / 9.3 / 10.3 %, but the cutoff shift at tt rose from 9.0 to 11.1 % and the peaking at tt by 0.06 dB. A log-kind follower sink of 15u/6u gave a closed-loop response at slow and 200 nA that peaked by 6.8 dB near 130 kHz, although its operating point was normal, and 20u/8u slowed the NB line to 2.65 us at slow.

Attempt 2 kept the sinks in saturation down to CS = 0.17 V at the slow corner but, at tt and fast, the reference cascode ran with 0.1 V across it and the sinks drew 2 to 3 % more than the reference. A level shift with three elements in parallel (for its slew at wake-up) was also tried on top of attempt 4 and moved the gain to 2.14 / 2.02 (tt) and 2.06 / 1.75 (slow); it was not kept.

## What is left

The nominal error now peaks at 3 to 4 % (low gain at slow and 50 uA, high gain at fast and 3 to 10 uA), and the spread of the 16 samples is shared by the integrator-kind and log-kind elements' followers, sinks and output devices and the log elements' level-shift sources, none above a fifth of the variance. In the whole bench at slow (`signoff sim signoff/shelt.toml whole --corner slow`), the output error at READY rose from 2.2 % to 5.9 % with attempt 7, and to 6.0 % with attempt 5 alone, and the bias lines settled 0.15 to 0.55 us later than before (NB in 2.08 us against 1.55 us, NS in 2.76 us against 2.60 us). The cause was not traced. The precharge replica still copies the integrator element's follower and sink at their former size (3u/12u, 2u/8u).
