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

## What is left

At the slow corner the second level shift's drain (CS) is parked at VDD and must fall 0.8 V on its own sink current into 1.2 pF when the parking ends, which takes about 0.6 us of the 0.8 us precharge. Until then the expander stays off, X carries the whole input instead of half of it, and the replica sets the states about 15 mV low. A park level of one follower VSG below VDD (so CS falls only by about VEB of the compressor) made the shift recover in half the time but did not lower the error at READY (8 % against 6.6 % at 10 uA, debug run), and a level shift of three elements in parallel spoiled the DC gain (doc/failures/core_gain_systematic.md). At 200 nA the error is larger at every corner. The rows stay open in signoff/pending with their figures.
