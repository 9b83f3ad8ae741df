# Output far from final at READY

## Failure

In the first cut READY came 3.65 us after PD fell, with the output 18 to 80 % from its final value at tt and 861 % at slow (whole bench, 10 uA). The wake-up runs at 200 nA and 50 uA missed by similar amounts.

## Cause

The bias lines and the replica were read before they had settled. The whole bench at tt with every bias line saved against its final value showed, at the end of the bias phase (4.8 us):

| Line                  | At 4.8 us | Final   | Reached   |
|-----------------------|-----------|---------|-----------|
| PB                    | 1.125 V   | 0.765 V | 7.5 us    |
| NB                    | 0.304 V   | 0.385 V | 7 us      |
| NS (sinks, new line)  | 0.03 V    | 0.258 V | 9 us      |
| PBP (replica source)  | 0.81 V    | drifting|           |

Each line starts from a rail and carries 3 to 32 pF of gates, which one unit of IU slews for several microseconds. With the sinks off, the level shifts rose to VDD in the settle phase and the output sat at zero at READY. The replica's own PB line was one unit too, so it copied X with too little current and set the states 10 mV low. When PRE fell the replica's bias was switched off with it, its output rose while the switches were still closing, and both states were kicked up by about 20 mV, enough for the feedback element to starve the compressor for a microsecond.

## Fix

- Every core line is made from several units: NB from two units of IU out of the bias block into a two-unit diode, PB from an eight-unit copy into an eight-unit diode with 4 um units, NS and NC from two PB units.
- The replica's PBP line is made from four units, and the replica stays biased whenever the bias block runs.
- The bias phase is 24 cycles instead of 16, because at the slow corner the bias block alone takes about 1.3 us to start. READY now comes 4.43 us after PD falls.
- NB and PB are filtered (doc/noise_contributors.md); switches short the filter resistors in the bias phase and through the precharge, so the lines settle on their diodes and ride out the steps at the start of the precharge.

## Attempts

| Attempt | Change                                                                                         | Output at READY, 10 uA (tt / slow / fast) |
|---------|------------------------------------------------------------------------------------------------|---------------------------------------------|
| 0       | first cut                                                                                      | 83 / 861 / 19 %                             |
| 1       | boost currents of about 10 and 30 uA into NB, NC and out of PB in the bias phase only            | not usable: NB overshot to 0.62 V, X fell to -0.47 V and the states crashed |
| 2       | four extra units of IU from the bias block into NB in the bias phase only                      | not usable: the compressor's follower sinks ran at five times their current and X fell to 0.3 V, so the replica read a wrong X |
| 3       | lines made from several units permanently, replica kept biased                                 | about 1 % at tt (debug run)                 |
| 4       | as 3, bias phase 24 cycles, line filters shorted through the precharge                         | see the README's table                      |

The noise of attempt 3 without filters was 9.2 nA at tt, because the bias block's noise then reached the core unfiltered; the filters brought it back to 3.6 nA.

## Second round

The design at the start of the second round (24 bias cycles, 8 precharge cycles, 10 settle cycles) missed the rows by the figures below, taken on the schematic with the sequencer in d_cosim. The 10 uA row at slow and the 200 nA rows at tt and slow are runs of this round, the rest are the figures recorded before it.

| Input  | tt     | slow   | fast   |
|--------|--------|--------|--------|
| 10 uA  | 0.38 % | 2.15 % | 0.01 % |
| 200 nA | 22.4 % | 38.2 % | 43.6 % |
| 50 uA  | 0.74 % | 13.3 % | 0.08 % |

Every node that feeds the states was saved in hand runs of the wakeup_200n and wakeup_50u decks (the signoff run folders with more nodes written and zero-volt sources in series with the conveyor, the compressor and the feedback element), and each was compared with its final value at every phase edge.

### Level shifts still parked through the precharge

At 50 uA and the slow corner the bias lines were within 0.7 mV of their final values at the start of the precharge (5.65 us), and IB_CORE, NB, PB and the replica's PBP within 0.3 mV at its end. The drains of both level shifts (CS) start the precharge at VDD and can only fall once the replica has pulled the states down, on one unit of IU into 1.2 pF. They reached their final 0.25 V at 6.6 us, 0.15 us after the precharge had ended, so B2 and B3 were still 70 and 85 mV above their final values at its end and the expander and the feedback element stayed off for the whole precharge. X then carried the whole input and sat 36 mV below its final level (620 against 657.5 mV), and the replica set V1 20 mV low. At READY the output was 12.7 uA above its final 94.8 uA (13.3 %).

An earlier trial parked CS one follower VSG below VDD, so that it fell only by about VEB of the compressor. The shift recovered in half the time, but the error at READY did not fall (8 % against 6.6 % at 10 uA, debug run), because the precharge still ended before the feedback element was on. A level shift of three elements in parallel spoiled the DC gain (see the failure note on the core's systematic gain error).

The replica follows X, so the states it sets are the operating state only when X carries the input less the feedback current. That happens once the level shifts have recovered and the feedback element is on while the replica still holds C1 and C2. A precharge of 14 cycles showed this. At 7.0 us, still within the precharge, X was 659.9 mV against 657.7 mV final and V1 673.1 against 676.4 mV, and the error at READY fell to 6.8 %.

### Input node recovering from the supply ramp at 200 nA

At 200 nA the sense node was not settled when PD fell. The supply ramp lifts it to 0.75 V while the conveyor is powered down, and it then falls on the input current into the 2 pF of the source at 0.1 V/us (525 mV at 3 us at tt, 498 mV at slow). After release the servo caught it only at 261 mV (6.2 us at tt) and then drew 0.6 to 0.8 uA out of X for about 0.4 us to recharge the source. That fell within the precharge. X went down to 849 mV (929 mV final), the replica set V1 and V2 63 mV low, and when the precharge ended the feedback element took more than the input. The compressor starved (X rose to 1.18 V) and the states recovered on IU into C1 and C2 only by 8.6 us, so the output was 0.387 uA against 0.497 uA at READY (22.4 %).

Hand runs with a 14-cycle precharge show the share of the input node. With PD falling at 3 us the error was 1.28 % at tt and 3.92 % at slow, and with PD held until 8 us, so that the sense node had settled at its power-down level, it was 0.45 % and 0.57 %. At slow the sense node still drifts from 427 mV at READY to 410 mV at 16 us after a release at 3 us, and the output follows it, because the conveyor's servo runs on a current that scales with the input.

## Second fix

The precharge is 15 cycles and the settle phase 6, so READY comes 4.75 us after PD falls. The level shifts recover within the precharge at every corner, and the settle phase covers the release of the switches and of the line filters.

## Attempts, second round

Every run below is on the schematic with the d_cosim sequencer. Hand runs used the signoff run folders with more nodes saved.

| Attempt | Change                                        | Run                          | Before | After  |
|---------|-----------------------------------------------|------------------------------|--------|--------|
| 5       | precharge 14, settle 4 cycles (READY 4.45 us) | hand, wakeup_50u, slow       | 13.3 % | 6.8 %  |
| 5       | as above                                      | hand, wakeup_200n, tt / slow | 22.4 / 38.2 % | 1.28 / 3.92 % |
| 6       | as 5, PD held until 8 us                      | hand, wakeup_200n, tt / slow | 1.28 / 3.92 % | 0.45 / 0.57 % |
| 7       | precharge 17, settle 3 cycles (READY 4.65 us) | hand, wakeup_50u / wakeup_200n, slow | 6.8 / 3.92 % | 2.76 / 6.63 % |
| 8       | precharge 12, settle 9 cycles (READY 4.75 us) | hand, whole / wakeup_50u, slow | 2.15 / 13.3 % | 5.91 / 4.59 % |
| 9       | precharge 17, settle 4 cycles (READY 4.75 us) | hand, whole / wakeup_50u, slow | 2.15 / 13.3 % | 1.93 / 2.02 % |
| 10      | precharge 15, settle 6 cycles (READY 4.75 us) | signoff sim, every corner    | see below | see below |

The figures of attempt 10, the design as it stands, from `signoff sim` are given in the table below.

| Row                 | tt     | slow   | fast   |
|---------------------|--------|--------|--------|
| wakeup_settle       | 0.031 % | 3.43 % | 0.32 % |
| wakeup_settle_200n  | 4.44 % | 0.30 % | 47.2 % |
| wakeup_settle_50u   | 0.009 % | 1.56 % | 0.33 % |
| wakeup_ready        | 4.75 us | 4.75 us | 4.75 us |

## What is left

At 10 uA and the slow corner the loop is still rising when the precharge ends, and at 50 uA and the slow corner the state of the second integrator settles 1.5 mV above the first (the level shift runs below the input element's current there), which the replica does not copy, so a longer precharge helps the first and a longer settle phase the second. No split of the 21 cycles after the bias phase met both (attempts 8 to 10). A faster recovery of the level shifts, for example a park level of CS nearer its operating level, would leave more of the precharge for the loop.

At 200 nA the remaining error comes from the sense node, which the supply ramp leaves displaced and which the conveyor's servo brings back only slowly at low input. With PD held until the node has settled the rows were met at tt and slow (attempt 6). The 200 nA miss at the fast corner (47.2 %) has not been diagnosed. The rows that are still missed stay open in signoff/pending.

## Third round

The whole-circuit benches now simulate the drawn core extracted, with its wiring capacitance. A sign-off run of the design as it stood (24 bias, 15 precharge and 6 settle cycles, commit bb2d235) gave the figures below on the extracted core.

| Row                 | tt      | slow    | fast    |
|---------------------|---------|---------|---------|
| wakeup_settle       | 0.135 % | 5.39 %  | 0.30 %  |
| wakeup_settle_200n  | 3.19 %  | 31.7 %  | 54.3 %  |
| wakeup_settle_50u   | 0.041 % | 4.76 %  | 0.33 %  |
| wakeup_ready        | 4.75 us | 4.75 us | 4.75 us |

The extracted core carries 5.6 pF of wiring capacitance. Most of it sits on the bias lines (PB 0.75 pF, NS 0.41 pF, NB 0.38 pF, NC 0.30 pF) and on the states (0.30 and 0.28 pF against 8.67 pF). The drains of the level shifts (CS) carry 0.16 and 0.17 pF, which adds 13 % to their 1.2 pF. Every node that feeds the states was saved in hand runs of the sign-off run folders, with zero-volt sources in series with the conveyor's output and the feedback element, and compared with its final value at every phase edge.

### Sense node lifted by the supply ramp

The 200 nA run at the fast corner showed the cause of the large 200 nA errors. In power-down the compensation capacitor CC of the conveyor's servo has its Z plate held at VDD, so the 1 us supply ramp couples about 2 uA into CGG. The one-unit keep-alive device MKA (0.15 x 3 um) could not sink that current, so CGG followed the supply to 0.97 V at 1 us and the common gate charged the source's 2 pF. SENSE rose to 0.83 V at fast, 0.74 V at tt and 0.64 V at slow, and when PD fell at 3 us it was still at 599, 525 and 498 mV, because only the 200 nA of the source discharges it.

After the release the servo held CGG at 0.16 to 0.2 V, so the common gate and its replica were off and the servo's tail ran on its 8 nA floor alone. SENSE crossed 0.4 V at 4.7 us, CGG then climbed at about 60 mV/us, and SENSE undershot to 243 mV at 6.5 us, inside the precharge. The conveyor then drew 0.36 uA out of X against 0.24 uA final to recharge the source. At the end of the precharge X, V1 and V2 were 44, 44 and 41 mV low, and at READY SENSE was still 87 mV low and the output 54 % high. A bench of the conveyor alone with the same ramp gave the same SENSE levels at 3 us (591, 519 and 498 mV), and without the Z clamp it gave 400, 439 and 462 mV, which confirms the coupling through CC as the cause.

The keep-alive is now six units wide (MKP, MKA and MKS). It sinks the coupled current at a smaller overshoot, and SENSE parks at 0.40 to 0.415 V within 2 us of the ramp.

### Level shifts leaving their parking late at the slow corner

The whole bench at the slow corner showed the same mechanism as the second round, made slower by the extracted wiring. The replica pulled V1 and V2 to within 10 mV of their final values 0.3 us into the precharge. The drains of the level shifts then fell from VDD on one unit of IU at about 0.84 V/us, so 0.75 us into the precharge (6.40 us) CS of the two shifts were still 126 and 154 mV high, B2 and B3 128 and 159 mV high, and the feedback element was off. It reached 1.1 of its final 4.9 uA at 6.6 us. At the end of the precharge (7.15 us) X, V1 and V2 were 1.5, 3.0 and 3.9 mV low and the feedback element carried 4.05 uA, and at READY B3 was 1.74 mV low, which made the output 5.4 % high.

The bias lines were not the cause. NB, PB, IB_CORE and the replica's PBP were within 2 mV of their final values at the start of the precharge, and NS and NC within 6 and 8 mV.

The bias phase was shortened by two cycles and the precharge lengthened by three (22, 18 and 6 cycles), so READY comes on the 49th clock edge, 4.85 us after PD falls in the benches. NS and NC are then 15 and 20 mV low at the start of the precharge, and they settle within 0.75 us, while the level shifts are still leaving their parking, so the shorter bias phase costs no time.

### Attempts, third round

Every run below is on the extracted core. Hand runs used the sign-off run folders with more nodes saved, and conveyor runs a bench of the conveyor alone with the supply ramp and PD held high.

| Attempt | Change | Run | Before | After |
|---------|--------|-----|--------|-------|
| 11 | keep-alive eight units (MKP, MKA, MKS 1.2 um wide) | hand, wakeup_200n, tt / slow / fast | 3.19 / 31.7 / 54.3 % | 1.49 / 0.65 / 0.042 % |
| 12 | as 11, MKA 1.5 um wide | conveyor, tt / slow / fast | SENSE at 3 us 422 / 425 / 408 mV | 403 / 409 / 386 mV |
| 13 | keep-alive six units (MKP 0.9, MKA 1.12, MKS 0.9 um wide) | signoff sim, wakeup_200n, fast | 54.3 % | 2.37 % |
| 14 | 24, 16, 6 cycles (READY 4.85 us) | hand, whole, slow | 5.39 % | 3.31 % |
| 15 | 22, 18, 6 cycles (READY 4.85 us) | hand, whole, slow | 5.39 % | 1.23 % |
| 16 | 13 and 15 together | signoff sim, every corner | see below | see below |

Attempts 11 and 12 were not kept, because the keep-alive current flows for as long as PD is high. In the conveyor bench at the fast corner it rose from 0.38 uA to 2.2 uA, and with the power bench's 3.37 uA at the fast corner (sign-off run at commit bb2d235) the power-down limit of 5 uA would be exceeded. Six units add about 1.35 uA at the fast corner in that bench.

The figures of attempt 16, the design as it stands, from `signoff sim` on the extracted core are given in the table below. The rows at tt and fast other than the 200 nA run at fast have not been run with this design.

| Row                 | tt      | slow    | fast    |
|---------------------|---------|---------|---------|
| wakeup_settle       | not run | 1.23 %  | not run |
| wakeup_settle_200n  | not run | 2.05 %  | 2.45 %  |
| wakeup_settle_50u   | not run | 0.69 %  | not run |
| wakeup_ready        |         | 4.85 us | 4.85 us |

### What is left

The 200 nA rows at slow and fast still miss by about 0.5 %. The eight-unit keep-alive of attempt 11 met them, and at the fast corner the six-unit one leaves SENSE undershooting to 0.35 V before PD falls, because MKP lifts CGG against CC more slowly. A keep-alive that sinks the coupled current without drawing more in steady power-down, or a Z clamp that does not follow the ramp, would remove the trade. The power-down current, conveyor_dc, conveyor_ac and the sense_node row of the dc bench have not been rerun with the wider keep-alive.

## Fourth round

The six-unit keep-alive of the third round left the 200 nA row at 2.05 % at slow and 2.45 % at fast, and it draws its current for as long as PD is high. In a bench of the conveyor alone at the fast corner it drew 1.92 uA against 0.58 uA for one unit, and the third round estimated the power-down row near 4.7 uA with it, against a limit of 5 uA.

### Ramp charge taken by a capacitive copy

The current that the ramp couples into CGG is CC times the slope of Z, and Z follows VDD. A second MIM capacitor CK of 0.39 pF from VDD into the diode MKD carries a quarter of that current through the ramp and none once the supply is steady. MKR copies it out of CGG with a gain of about four, which sinks a little less than the coupled current, so the keep-alive is again one unit wide (MKP 0.15 x 20 um, 0.17 to 0.38 uA). After the ramp the diode's current decays slowly and MKR keeps drawing about 20 nA at 3 us at the fast corner. A short MKR (0.25 um) cuts that tail off sooner than a 1 um one, because its threshold is higher at low current.

The conveyor bench used for the sizing ramps the supply over 1 us with PD high and 200 nA in the source, and compares SENSE at 3 us with its steady power-down level. The figures below are from that bench at the fast corner.

| Keep-alive                                        | SENSE at 3 us | Steady level | Peak    |
|---------------------------------------------------|---------------|--------------|---------|
| six units                                         | 348 mV        | 397 mV       | 555 mV  |
| one unit                                          | 590 mV        | 400 mV       | 840 mV  |
| one unit, CK 16 x 16 um, MKR 2 / 1 um             | 373 mV        | 390 mV       | 426 mV  |
| one unit, CK 16 x 16 um, MKR 2 / 0.25 um          | 397 mV        | 394 mV       | 486 mV  |
| one unit, CK 20 x 20 um, MKR 2 / 1 um             | 329 mV        | 388 mV       | 329 mV  |
| one unit, CK 16 x 16 um, MKR 3 / 0.25 um          | 370 mV        | 391 mV       | 370 mV  |

A larger copy sinks more than the coupled current, and SENSE then falls on the source's 200 nA while MKP lifts CGG back at its one-unit rate.

### Charge at release

The first whole-circuit run with the copy (attempt 20, MKP 0.3 x 40 um and MKA 0.56 x 9 um over the source switch MKS 0.3 x 20 um) gave 2.76 % at fast. In a hand run with zero-volt sources in series with MCG, MCR and MNST, SERVO jumped from 0.398 to 0.629 V within 4 ns of BIAS_N falling at 3.25 us, MCG carried 57 uA for a few nanoseconds, and SENSE rose from 0.393 to 0.453 V. In the conveyor bench with PD falling at 3.25 us, SENSE jumped by +39 mV with that MKP and by -6 mV with MKP at 0.15 x 20 um, so the charge came from MKP's inverted channel (12 um2 of gate against 3 um2), which is emptied into CGG as pdb rises. With the smaller MKP the fast corner gave 0.39 %, but tt gave 99.5 % and slow 364 %. At tt SERVO fell from 0.557 to 0.286 V within 0.1 us of the release and Z fell with it, because the gate of MKS pulled its source kd to -0.1 V (-0.64 V at fast) and MKA, with SENSE on its gate, then drew CGG down until kd had recovered. MCG and the replica were off, the servo ran on its 8 nA floor, and SENSE fell on the source current to 0.145 V at 6.5 us (tt) and 0.13 V at 7 us (slow). The output at READY was zero at tt and 4.6 times its final value at slow.

The switches are now on the CGG side (MKS into MKA's drain, MKT into MKR's drain), and MKA is degenerated by MKL, a long device whose gate is at VDD, in place of the long source switch. In the conveyor bench with PD falling at 3.25 us, CGG moved by the amounts below within 30 ns of the fall. VSET and IB stay at zero in that bench, so the servo does not act in that time.

| Switches                | slow     | tt       | fast     |
|-------------------------|----------|----------|----------|
| at MKA's source         | -190 mV  | -241 mV  | -265 mV  |
| at the drains (0.6 / 1 um and 1 / 0.5 um) | +45 mV | not run | +21 mV |

The parked SENSE level in that bench is 411, 416 and 409 mV at slow, tt and fast, and SENSE at 3 us is within 15 mV of it at every corner.

### Attempts, fourth round

Conveyor runs used the bench of the conveyor alone, hand runs the sign-off run folders with more nodes saved. Every whole-circuit run simulates the extracted core.

| Attempt | Change | Run | Before | After |
|---------|--------|-----|--------|-------|
| 17 | one-unit keep-alive, ramp copy with MKR 2 / 1 um | conveyor, fast | SENSE at 3 us 49 mV low | 16 mV low |
| 18 | as 17, MKR 2 / 0.25 um | conveyor, fast / slow / tt | 16 mV low | 3 / 5 / 4 mV high, parked at 394 / 458 / 437 mV |
| 19 | as 18, MKP 0.3 x 40 um, MKA 0.56 x 9 um, MKS 0.3 x 20 um | conveyor, fast / slow / tt | parked at 394 / 458 / 437 mV | parked at 395 / 406 / 405 mV, SENSE at 3 us 2 / 13 / 5 mV high |
| 20 | as 19, MKR opened by MKT in operation | signoff sim, wakeup_200n, fast | 2.45 % | 2.76 % |
| 21 | as 20, MKP 0.15 x 20 um | signoff sim, wakeup_200n, fast / tt / slow | 2.45 % / not run / 2.05 % | 0.39 / 99.5 / 364 % |
| 22 | as 21, switches on the CGG side, MKA degenerated by MKL | signoff sim, every corner | see below | see below |

The figures of attempt 22, the design as it stands, from `signoff sim` on the extracted core are given in the table below. The rows left blank have not been run with this design.

| Row                 | tt      | slow    | fast    |
|---------------------|---------|---------|---------|
| wakeup_settle       | 0.089 % | 0.46 %  | 0.34 %  |
| wakeup_settle_200n  | 0.36 %  | 1.11 %  | 1.32 %  |
| wakeup_settle_50u   | 0.057 % | 0.34 %  | 0.32 %  |
| wakeup_ready        | 4.85 us | 4.85 us | 4.85 us |
| powerdown           | 0.84 uA |         | 3.98 uA |
| supply              | 224 uA  |         | 290 uA  |
| sense_node          |         | 4.49 mV | 2.81 mV |

The conveyor's own benches were run at every corner with this design and with the design at the start of the round. They are compared in the table below (tt / slow / fast).

| Figure                         | Six-unit keep-alive        | Attempt 22                 |
|--------------------------------|----------------------------|----------------------------|
| conveyor_pd, supply            | 1.35 / 0.91 / 1.73 uA      | 0.28 / 0.18 / 0.41 uA      |
| conveyor_pd, SENSE from 0.4 V  | 11.6 / 14.2 / 19.1 mV      | 17.7 / 15.6 / 10.2 mV      |
| conveyor_dc, SENSE error       | 0.65 / 1.69 / 1.11 mV      | 0.66 / 1.69 / 5.54 mV      |
| conveyor_ac, input bandwidth at 1 uA | 4.13 / 4.45 / 3.55 MHz | 4.04 / 4.36 / 3.49 MHz |
| loop_conveyor, least margin    | 99.3 / 103.2 / 99.6 deg    | 99.3 / 103.2 / 99.5 deg    |

The run of loop_conveyor at slow with the six-unit keep-alive found no operating point at zero input (source stepping failed) and so gave no least margin. Its entry is the margin at 50 uA.

In operation MKS and MKT are off with their gates at ground. At the fast corner and 85 C each still leaks about 4 nA out of SERVO, because MKA and MKR pull their sources low, and that moves SENSE by 4.4 mV in conveyor_dc at fast. In the whole circuit the sense_node figure at fast went from 3.43 mV (design at the start of the round) to 2.81 mV, and the worst mismatch sample of dc_transfer at fast from 8.76 % to 9.72 %. Switches of 0.3 x 2 um (MKS) and 0.5 x 1 um (MKT) brought the conveyor_dc figure at fast to 3.19 mV, but that sizing has not been run through the wake-up benches.

### What is left

The power-down row at fast is 3.98 uA against the limit of 5 uA. The sign-off run at commit bb2d235 gave 3.37 uA with a one-unit keep-alive, and the core has grown since, so the six-unit keep-alive, which draws 1.32 uA more in conveyor_pd at fast, would have put the row near 5.3 uA (estimate, not run). Any further keep-alive current comes straight out of the remaining margin. The sense_node row at tt has not been run with this design.

## Fifth round

### Failure

wakeup_settle_200n is 2.01 % at slow on the extracted core (`signoff sim signoff/shelt.toml wakeup_200n --corner slow` at commit 99b621e: 471.2 nA at READY against 480.9 nA averaged over 14 to 16 us). The runs below are hand runs of that run folder's deck with more nodes saved; only the sequencer's phase split or the core netlist was changed.

### What the saved nodes show

READY comes on the 49th clock edge after PD falls (3.0 us): the bias phase ends at 5.45 us, the precharge at 7.25 us. In the design as it stands:

| Time    | Output   | X        | V1       | B2        | NB       | Note                              |
|---------|----------|----------|----------|-----------|----------|-----------------------------------|
| 5.9 us  | -3.7 nA  | +33 mV   | +48 mV   | +280 mV   |          | B2 and B3 still at VDD            |
| 6.3 us  | -86 nA   | -64 mV   | -30 mV   | +38 mV    |          | level shifts leave their parking  |
| 6.6 us  | 1177 nA  | +29 mV   | -9 mV    | -22 mV    |          | expander and feedback turn on     |
| 7.2 us  | 569 nA   | +2.2 mV  | -2.9 mV  | -4.8 mV   |          | end of the precharge              |
| 7.85 us | 471 nA   | +0.9 mV  | +2.1 mV  | +1.9 mV   | -0.57 mV | READY                             |
| 9 us    | 475 nA   | +0.3 mV  | +0.5 mV  | +0.2 mV   | -0.41 mV |                                   |
| 12 us   | 479 nA   | +0.1 mV  | +0.2 mV  | +0.1 mV   | -0.13 mV |                                   |

Voltages are from their mean over 15 to 16 us. Two effects add:

1. The level shifts leave their parking about 0.5 to 0.9 us after the precharge starts: their CS nodes, parked at VDD, follow V1 and V2 down on the sink current alone, and B2 and B3 only then fall by 0.28 V. In a run of the same deck with CS1 and CS2 saved, both fell from 1.08 V at 5.45 us at about 0.75 V/us and reached 0.35 V at 6.5 us, and B2 and B3 left VDD once CS had come within a follower's VGS of them, near 5.9 us. Their fall turns on the expander and the feedback element, and the loop that the precharge closes (X, the replica, V1 and V2, the level shifts, the feedback element, X) rings at 200 nA until the precharge ends, so the states are set a few millivolts off.
2. NB is caught low when its filter reopens at the end of the precharge. In the run of attempt 24 below, with NBD saved too, NBD was still 0.5 mV low from the ring when the precharge ended, and the bypass switch's channel charge stepped NB down by another 0.48 mV. NB then relaxes with the filter's time constant of about 3.5 us, and the output follows at about 2.5 to 3 % per millivolt of NB (the ratio of output error to NB error from 9 to 12 us, in both runs).

### Attempts, fifth round

Hand runs at slow, 200 nA, extracted core of commit 99b621e.

| Attempt | Change | Before | After |
|---------|--------|--------|-------|
| 23 | dummy switches of half width with the complementary gate beside each precharge bypass switch of NB and PB (added to the extracted netlist) | 2.01 % | 2.65 %; the step of NB at the end of the precharge fell from -0.48 to -0.27 mV |
| 24 | phase split 26 / 14 / 6 cycles (bias / precharge / settle) | 2.01 % | 1.24 % |
| 25 | phase split 24 / 16 / 6 | 2.01 % | 3.02 % |
| 26 | phase split 27 / 13 / 6 | 2.01 % | 8.63 % |
| 27 | phase split 28 / 12 / 6 | 2.01 % | 12.73 % |

With every split the level shifts leave their parking about 0.5 to 0.9 us into the precharge, and the figure moves by several percent from one split to the next, because READY falls on the ring of the precharge loop. A split that passes at one corner is a chosen point, so none was kept.

### What is left

The row stays open at 2.01 % (slow), with 0.25 % at tt and 1.22 % at fast. A fix needs core devices and layout: level shifts whose CS nodes park near their operating level, or a sink boosted through the first cycles of the precharge, so that B2 and B3 settle early in the precharge; and a bypass switch on NB whose charge is cancelled.
