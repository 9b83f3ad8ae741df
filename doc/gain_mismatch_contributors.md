# SHELT gain mismatch contributors

## 1 Method

The spread of the core's DC gain was split by device with the core bench (benches/core_dc.sp, ideal input sink, IU of 1.5 uA at every corner), on the schematic. In a scratch copy of the bench, each transistor of the core in turn had its threshold raised by one sigma of the kit's mismatch model, A_VT / sqrt(W L) with A_VT of 3.9 mV um (sg13_lv_nmos) and 2.2 mV um (sg13_lv_pmos) from sg13g2_moslv_mismatch.lib, through ngspice `alter` of the device's delvto, and the gain was read at 200 nA, 1 uA, 10 uA and 50 uA. The same was done with factuo for the mobility term. The changes, squared and summed over the devices of a group, give that group's share of the gain variance. The poly resistors' mismatch (RS of the log elements, the load and its reference copy) was not stepped.

The sum over all 158 steps is the predicted one-sigma gain spread of the core. It is given below for the design before and after the resizing of section 3.

| Corner | Design          | 200 nA, % | 1 uA, % | 10 uA, % | 50 uA, % |
|--------|-----------------|-----------|---------|----------|----------|
| tt     | before resizing | 4.75      | 4.99    | 5.75     | 4.49     |
| tt     | after resizing  | 3.46      | 3.58    | 3.84     | 2.88     |
| slow   | before resizing | 5.57      | 5.87    | 6.84     | 4.85     |
| slow   | after resizing  | 4.02      | 4.11    | 4.31     | 3.08     |

## 2 Largest contributors before resizing

The groups below are listed as shares of the gain variance of the core with the low-voltage sink reference in place and the element sizes as first drawn. Each group holds the same device of every element of its kind: four integrator-kind elements (TA and TS of both integrators) and six log-kind elements (compressor, four expander outputs, feedback).

| Group                                              | tt, 200 nA / 1 uA / 50 uA, % | slow, 200 nA / 1 uA / 50 uA, % |
|----------------------------------------------------|------------------------------|--------------------------------|
| integrator-kind follower sink XMB, 2u/8u           | 35 / 36 / 32                 | 34 / 34 / 31                   |
| integrator-kind follower XMF, 3u/12u               | 16 / 16 / 14                 | 15 / 15 / 14                   |
| log-kind follower XMF, 40u/1u                      | 11 / 11 / 9                  | 10 / 10 / 9                    |
| integrator-kind output device XM0, 20u/1u          | 10 / 10 / 9                  | 9 / 10 / 9                     |
| log-kind follower sink XMB, 10u/4u                 | 9 / 9 / 1                    | 12 / 11 / 1                    |
| log-kind level-shift source XMU, 72u/4u            | 8 / 8 / 5                    | 10 / 10 / 6                    |
| log-kind replica XMR, 2u/1u                        | 0 / 1 / 16                   | 0 / 1 / 16                     |
| log-kind replica diode XMD, 1u/6u                  | 0 / 1 / 7                    | 0 / 1 / 7                      |
| level-shift sinks XMS and their reference XMR      | 4 / 4 / 3                    | 3 / 3 / 3                      |
| mobility term of every device                      | 1 / 1 / 1                    | 1 / 1 / 1                      |

The integrator-kind follower and its sink set the follower's VGS, which enters each level shift and each input element directly, so the two together gave half of the variance. The log-kind follower sink moves the follower's current 2.5 times its own error, because 6 of its 10 units return through RS. The replica and its diode act only where the predistortion carries current, from about 10 uA.

## 3 Resizing

The sinks and the integrator-kind follower keep their W/L, so that their currents and VGS move by the length dependence of the threshold only. The log-kind follower doubles its fingers, which lowers its VGS and with it X, by 10 mV at 200 nA and 25 mV at 50 uA (core bench, slow). The dc bench's margin of X above 0.55 V at slow fell from 108 to 84 mV nominal and from 98 to 74 mV over the 16 samples.

| Device                                 | Before   | After       | Area, um2 |
|----------------------------------------|----------|-------------|-----------|
| integrator-kind follower sink XMB      | 2u/8u    | 4u/16u      | 16 to 64  |
| integrator-kind follower XMF           | 3u/12u   | 4u/16u      | 36 to 64  |
| log-kind follower XMF                  | 40u/1u, 2 fingers | 80u/1u, 4 fingers | 40 to 80 |
| log-kind follower sink XMB             | 10u/4u, 5 fingers | 14u/5.6u, 5 fingers | 40 to 78 |

After the resizing no group holds more than a fifth of the variance. The largest at slow and 200 nA are the integrator-kind output device (18 %), follower (17 %) and sink (16 %), and the log-kind level-shift source (16 %). At 50 uA the replica gives 17 %.

Three further steps were tried and not kept. A two-finger replica with a two-finger diode halved the replica's share but moved the cutoff at 30 uA by 1 % and raised the highest cutoff at fast to 1.313 MHz. An integrator-kind follower of 6u/24u raised the ac bench's peaking at tt by 0.05 dB. A log-kind follower sink of 20u/8u slowed the NB line to 2.65 us at slow against a bias phase of 2.6 us. The level-shift source XMU was left at 72u/4u, because the six of them already carry about half of the PB line's gate area.

## 4 Sizes since this split

The split above was made on the sizes of section 3. The room at 1.08 V and 85 C (doc/failures/cutoff_slow_hot.md) later changed four of these devices, and the split has not been rerun on them: the integrator-kind follower is 5.5u/16u and its sink 8u/16u on an NB line of half the density, the log-kind follower sink is 28u/5.6u, and the level-shift source XMU is 48u/4u at 4 IU. The DC transfer over the 16 mismatch samples is held by the dc bench at every corner.
