# Peaking of the pole pair

## 1 Failure

A Butterworth pair has no peaking, but the ac bench of the first cut, normalised to 10 kHz, peaked by 1.45 dB at 1 uA and 2.6 dB at 200 nA at tt, and fell 16 dB at twice the cutoff against 12.3 dB. The stability row read 27.6 degrees at fast in the filter-feedback loop at 200 nA.

At commit 7094a91 the ac bench on the extracted core at slow gives the figures below, worst at the lowest input.

| Input  | 200 nA    | 1 uA      | 3 uA      | 10 uA     | 30 uA     |
|--------|-----------|-----------|-----------|-----------|-----------|
| Peak   | 1.715 dB  | 0.842 dB  | 0.457 dB  | 0.258 dB  | 0.228 dB  |
| Cutoff | 0.722 MHz | 0.800 MHz | 0.777 MHz | 0.750 MHz | 0.737 MHz |

## 2 Cause

Excess phase in the loop raises Q, and it grows as the input current falls. Two sources were named first: the compressor's X node, whose pole falls with the current in the compressor diode, and the level shifts, whose active diodes close near 4 MHz and add about 15 degrees each at 1 MHz.

The split below was measured at tt on the schematic, in copies of the ac bench outside the project with one element at a time made ideal. The ideal level shift is a voltage source that copies its state node, less the shift's own DC drop read from the operating point of the real shift, which still runs beside it with nothing to drive. The held conveyor drain is a voltage source at the DC level of X on the drain of XMCG, whose current is copied into X. Both keep the operating point of the design within 0.1 mV. The rows marked "into X" take the AC input from a current source on X instead of SENSE, with the conveyor still carrying the DC input.

| Case                                                | 200 nA  | 1 uA    | 3 uA    | Cutoff, 200 nA / 1 / 3 uA |
|-----------------------------------------------------|---------|---------|---------|---------------------------|
| As drawn (XMCG 60 um)                               | 1.42 dB | 0.93 dB | 0.55 dB | 0.884 / 1.038 / 1.008 MHz |
| Both level shifts ideal                             | 0.47 dB | 0.19 dB | 0.00 dB | 0.819 / 0.924 / 0.884 MHz |
| XMCG drain held                                     | 0.91 dB | 0.80 dB | 0.51 dB | 0.909 / 1.021 / 0.999 MHz |
| Both of the above                                   | 0.34 dB | 0.15 dB | 0.00 dB | 0.813 / 0.903 / 0.874 MHz |
| XMCG gate-drain overlap cancelled, -23 fF X to CGG  | 0.99 dB | 0.87 dB |         |                           |
| XMCG drain junction cancelled, -10 fF X to VSS      | 1.39 dB | 0.92 dB |         |                           |
| 33 fF more from X to VSS                            | 1.50 dB | 0.96 dB | 0.56 dB |                           |
| Into X                                              | 1.69 dB | 0.61 dB |         | 0.968 / 1.018 MHz         |
| Into X, level shifts ideal and XMCG drain held      | 0.07 dB | 0.00 dB |         | 0.942 / 0.874 MHz         |

Four shares follow from these runs.

1. The level shifts carry the largest share, about 0.9 dB of 1.4 dB at 200 nA and nearly all of it at 3 uA.
2. The gate-drain overlap of the conveyor's common gate XMCG (23 fF at 60 um) carries about 0.4 dB at 200 nA and 0.1 dB at 1 uA. CGG is a high-impedance node at 1 MHz, so X moves it through the overlap and XMCG turns that movement back into current at X. The capacitance of X to ground costs only 0.25 dB per 100 fF, and its junction share is 0.03 dB.
3. The conveyor's own transfer from SENSE to X rises by about 0.4 dB from 10 kHz to 250 kHz at 200 nA and falls again near the pole pair. With the input into X the shelf is gone, while the resonance at 200 nA stands higher (1.69 dB), because the conveyor's fall no longer trims it.
4. With the input into X and the first two shares removed, 0.07 dB is left at 200 nA. The capacitance on X and the compressor element's own poles are therefore a small share.

The extracted core peaks more than the schematic (2.00 dB against 1.42 dB at tt and 200 nA), which was not split further. The stopband flattening near 10 MHz was not traced.

## 3 Attempts

Every attempt below is a change simulated with the ac bench. Rows marked schematic come from copies of the bench's deck outside the project, with its sweep and operating point, and rows marked extracted come from `signoff sim signoff/shelt.toml ac` with the extracted core.

| Attempt | Change                                                         | Run                  | Peak, 200 nA / 1 / 3 / 10 / 30 uA           | Cutoff, 200 nA / 1 / 3 / 10 / 30 uA (MHz) |
|---------|----------------------------------------------------------------|----------------------|---------------------------------------------|-------------------------------------------|
| 0       | design at commit 7094a91                                       | tt, schematic        | 1.418 / 0.927 / 0.548 / 0.305 / 0.230 dB    | 0.884 / 1.038 / 1.008 / 0.975 / 0.950     |
| 0       | design at commit 7094a91                                       | slow, extracted      | 1.715 / 0.842 / 0.457 / 0.258 / 0.228 dB    | 0.722 / 0.800 / 0.777 / 0.750 / 0.737     |
| 0       | design at commit 7094a91                                       | tt, extracted        | 1.998 / 1.156 / 0.651 / 0.356 / 0.266 dB    | 0.809 / 0.989 / 0.964 / 0.931 / 0.906     |
| 0       | design at commit 7094a91                                       | fast, extracted      | 1.560 / 1.818 / 1.022 / 0.573 / 0.376 dB    | 0.616 / 1.215 / 1.222 / 1.178 / 1.143     |
| 1       | C1 : C2 = 9 : 7 units, and 7 : 9                               | tt, schematic        | 1.386 / 0.902 / 0.526 / 0.286 / 0.214 dB    | 0.884 / 1.040 / 1.010 / 0.976 / 0.951     |
| 2       | C1 : C2 = 3 : 1 at the same geometric mean, and 1 : 3          | tt, schematic        | 0.864 / 0.442 / 0.148 / 0.049 / 0.039 dB    | 0.818 / 0.933 / 0.897 / 0.858 / 0.832     |
| 3a      | XMCG 120u/1u (same W/L, longer)                                | tt, schematic        | 2.165 / 0.974 / 0.551 dB                    | 0.750 / 1.073 / 1.011                     |
| 3b      | XMCG 30u/0.5u, XMCR 1u                                         | tt, schematic        | 1.173 / 0.852 / 0.538 dB                    | 0.899 / 1.028 / 1.004                     |
| 3b      | XMCG 30u/0.5u, XMCR 1u                                         | slow, extracted      | 1.557 / 0.777 / 0.451 / 0.260 / 0.229 dB    | 0.730 / 0.795 / 0.774 / 0.750 / 0.737     |
| 3c      | XMCG 20u/0.5u, XMCR 0.67u (kept)                               | tt, schematic        | 1.055 / 0.832 / 0.538 dB                    | 0.899 / 1.024 / 1.003                     |
| 3c      | XMCG 20u/0.5u, XMCR 0.67u (kept)                               | slow, extracted      | 1.486 / 0.753 / 0.450 / 0.263 / 0.230 dB    | 0.732 / 0.792 / 0.773 / 0.750 / 0.737     |
| 3c      | XMCG 20u/0.5u, XMCR 0.67u (kept)                               | tt, extracted        | 1.671 / 1.059 / 0.641 / 0.361 / 0.268 dB    | 0.825 / 0.979 / 0.960 / 0.931 / 0.907     |
| 3c      | XMCG 20u/0.5u, XMCR 0.67u (kept)                               | fast, extracted      | 1.383 / 1.693 / 1.004 / 0.577 / 0.379 dB    | 0.636 / 1.206 / 1.218 / 1.178 / 1.144     |
| 3d      | XMCG 15u/0.5u, XMCR 0.5u                                       | tt, schematic        | 0.993 / 0.823 / 0.540 dB                    | 0.897 / 1.022 / 1.003                     |

For the lossy pair of this filter, Q goes with the square root of the capacitor ratio over one plus the ratio, so it is largest at equal capacitors and falls alike for either ratio. Attempt 1 moved Q by under 1 % and the peaking by 0.03 dB (the table gives 7 : 9, and 9 : 7 was within 0.003 dB of it). Attempt 2 gave the same figures within 0.01 dB in either direction (3 : 1 is shown). It lowered the peaking at 200 nA by 0.55 dB but lowered the cutoff at 30 uA by 12 % and raised the cutoff shift from 9.2 % to 12.0 % at tt. At slow the extracted core already sits at 0.737 MHz against the 0.7 MHz floor, so the geometric mean would have to fall by 12 %, which puts the highest cutoff at fast near 1.26 MHz against 1.3 MHz. The capacitor array is a checkerboard of one unit size, so either ratio would also need a new array, not a new table entry. Neither ratio was kept.

Attempt 3 narrows the common gate, which lowers the overlap in proportion and leaves the current ratio of the replica at 1/31. Its costs are in the conveyor_dc bench at slow, where CGG at 50 uA rises and the sense-node error grows.

| XMCG width | CGG at 50 uA, slow | Sense-node error, slow | Gain error at X, slow |
|------------|--------------------|------------------------|-----------------------|
| 60 um      | 0.831 V            | 1.69 mV                | 0.31 %                |
| 30 um      | 0.867 V            | 2.10 mV                | 0.25 %                |
| 20 um      | 0.893 V            | 2.57 mV                | 0.23 %                |
| 15 um      | 0.914 V            | 3.19 mV                | 0.22 %                |
| 10 um      | 0.949 V            | 5.64 mV                | 0.21 %                |

At tt and fast the sense-node error and the gain error at X stay within 0.4 mV and 0.04 % of the 60 um design, and the conveyor_ac bench's peaking of the SENSE-to-X transfer falls at every corner (0.30 to 0.21 dB at 1 uA and 0.86 to 0.24 dB at 50 uA, slow) with its bandwidth within 5 %. The gain falls off below 20 um (0.06 dB at 200 nA from 20 to 15 um at tt), while CGG keeps rising towards the servo's output limit, so 20 um was kept.

## 4 State

XMCG is 20u/0.5u in ten fingers and XMCR is 0.67u/0.5u. The table below gives the rows that the ac and loop benches judge, from `signoff sim signoff/shelt.toml` with the extracted core, before (commit 7094a91) and after the change (commit b4f796c).

| Row                  | Limit   | tt before | tt after  | slow before | slow after | fast before | fast after |
|----------------------|---------|-----------|-----------|-------------|------------|-------------|------------|
| Peaking, worst       | 0.5 dB  | 1.998 dB  | 1.671 dB  | 1.715 dB    | 1.486 dB   | 1.818 dB    | 1.693 dB   |
| Lowest cutoff        | 0.7 MHz | 0.906 MHz | 0.907 MHz | 0.737 MHz   | 0.737 MHz  | 1.143 MHz   | 1.144 MHz  |
| Highest cutoff       | 1.3 MHz | 0.989 MHz | 0.979 MHz | 0.800 MHz   | 0.792 MHz  | 1.222 MHz   | 1.218 MHz  |
| Cutoff shift         | 15 %    | 9.12 %    | 7.91 %    | 8.62 %      | 7.46 %     | 6.93 %      | 6.46 %     |
| Lowest phase margin  | 45 deg  | 62.0 deg  | 58.6 deg  | 60.1 deg    | 57.4 deg   | 57.7 deg    | 59.2 deg   |

The lowest margin is that of the compressor loop, at ISRC = 0 at tt and slow and at 200 nA at fast. The conveyor's servo loop crosses at 82 kHz against 41 kHz at slow, with 122 degrees. At slow the dc bench's worst transfer error over its 16 mismatch samples is unchanged at 8.11 %, and its nominal sense-node error is 5.03 mV against 4.49 mV. The largest sense-node error among the mismatch samples, which the row does not judge, rose from 24.50 mV to 24.97 mV. The noise bench at tt gives 3.55 nA against 3.52 nA, and that row stays open.

No attempt reaches 0.5 dB, and the row stays open with its best figure of 1.69 dB (fast, 1 uA, extracted core). The largest remaining share is that of the level shifts. Their active diodes in the integrator cell are compensated by 1.2 pF on CS for a crossing near 4 MHz. A crossing several times higher, or a shift taken outside the loop, is the next step. The conveyor's shelf at 200 nA is set by its servo, and the rest of the overlap share by the impedance of CGG at 1 MHz. Without the shares of the level shifts and of XMCG, the split above leaves 0.07 dB at tt on the schematic with the input into X.

The loop-gain convention of the stability figure was checked when the two measurement libraries were merged: the filter-feedback loop's double-injection gain is -0.36 at DC at tt and 200 nA, and its margin is taken against +1, so the figure of this loop depends on the convention more than on the circuit. The closed-loop peaking is the figure to design against.

A level shift of three elements in parallel, which would triple its crossing, was tried for the wake-up and spoiled the DC gain at slow (doc/failures/core_gain_systematic.md).
