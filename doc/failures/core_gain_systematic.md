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

- The level-shift sinks are cascoded, and they and their reference copy PB units, so the sink-to-charge ratio is set by PMOS units alone (a 24u/8u PMOS holds its current within 0.5 % over 0.36 to 0.54 V). The reference is two stacked diodes, a copy of the sink (16u/16u) under a copy of its cascode, so each sink runs at the reference diode's own drain voltage.
- The integrator element's follower is 3u/12u instead of 4u/8u, which lowers its VEB by about 0.07 V and gives the charge sources 0.3 V or more.
- The four expander output devices share a PMOS cascode (160u/0.5u) whose gate follows B3 down by one NMOS VGS, so their drains sit within about 0.1 V of X. The unit-current ratio is now within 1.2 %.
- The charge units are 1.7 % wide (24.4u against 24u), which balances the input element's drain-induced current.

## Attempts

Each row is one recorded change, with the core's gain at 200 nA / 50 uA from the core bench with an ideal input sink (schematic; IU 1.5 uA at every corner in rows 0 and 1, and the corner's own IU of 1.5, 1.36 and 1.99 uA from row 2 on).

| Attempt | Change                                                            | tt             | slow           | fast           |
|---------|-------------------------------------------------------------------|----------------|----------------|----------------|
| 0       | first cut                                                         | 2.31 / 2.09    | 2.05 / 1.81    | 2.30 / 2.32    |
| 1       | integrator follower 2u/16u alone (charge headroom)                | 2.30 / 2.09    | 2.03 / 1.77    | 2.34 / 2.39    |
| 2       | sinks cascoded on a PB-fed Sooch reference (drain at IU x 70 kohm) | 2.21 / 2.09    | 2.14 / 2.02    | 2.10 / 2.17    |
| 3       | stacked-diode reference, 128u/4u cascodes, expander cascode       | 2.15 / 2.06    | 2.10 / 1.89    | 2.06 / 2.12    |
| 4       | charge units 24.4u, follower 3u/12u, cascodes 64u/2u              | 2.08 / 2.00    | 2.02 / 1.85    | 2.03 / 2.07    |

Attempt 2 kept the sinks in saturation down to CS = 0.17 V at the slow corner but, at tt and fast, the reference cascode ran with 0.1 V across it and the sinks drew 2 to 3 % more than the reference. A level shift with three elements in parallel (for its slew at wake-up) was also tried on top of attempt 4 and moved the gain to 2.14 / 2.02 (tt) and 2.06 / 1.75 (slow); it was not kept.

## What is left

The stacked-diode reference needs CS at least one sink VGS plus a cascode saturation voltage, about 0.33 V at the slow corner, while CS falls to 0.20 V there at 50 uA. At slow and 30 to 50 uA the sink leaves the cascode's protection and the gain falls 5 to 7 % low. The whole-circuit dc bench's nominal error and the 16-sample worst are given in the README's table, from the sign-off run named there.
