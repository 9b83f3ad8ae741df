# Input noise above 3 nA

## Failure

The first cut gave 3.56 / 4.63 / 2.73 nA rms (tt / slow / fast) of input-referred noise at 1 uA against 3 nA. About half of the output noise power came from the bias block and the core's line diodes.

## Cause

Noise on IU does not cancel in the loop above the cutoff: it moves the level shifts at once and the states only through C1 and C2. The PB line's 2.4 pF filter against its diode put the pole near 0.7 MHz, inside the band. When the lines were made from several units of IU (for the wake-up), the poles moved to several MHz and the noise rose to 9.2 nA at tt, two thirds of it from the bias block.

## Fix

NB and PB reach their gates through rppd resistors (400 kohm and 100 kohm) into the lines' own capacitance (about 5 and 25 pF), poles near 80 and 60 kHz. The resistors' own noise (kT/C, about 20 uV on each line) sits below those poles, where IU noise cancels in the loop. Switches short the resistors in the bias phase and through the precharge (doc/failures/wakeup_settle.md).

## Attempts

| Attempt | Change                                                                                           | tt / slow / fast, nA   |
|---------|--------------------------------------------------------------------------------------------------|------------------------|
| 0       | first cut                                                                                        | 3.56 / 4.63 / 2.73     |
| 1       | long MOS devices in triode (0.5 to 2 Mohm) as line filters                                       | not usable: every single operating point then failed in ngspice (gmin and source stepping), and the transient fallback left the lines unsettled |
| 2       | rppd filters of 200 and 100 kohm on lines made from several units                               | 3.57 at tt             |
| 3       | as 2 with 50 and 25 kohm, for faster recovery after the bias phase                              | 4.27 at tt, not kept   |
| 4       | as 2, NB from two units through 400 kohm (keeps the bias start-up within its row)               | 3.60 / 4.49 / 2.8      |
| 5       | larger integrator and log-element followers and sinks (doc/gain_mismatch_contributors.md), extracted core | 3.52 / 4.30 / 2.69 |

A line filter is not free in band: its resistor adds kT/C of noise, about 20 uV on a 10 pF line, which is as large as the unfiltered diode's own noise over 1 MHz. It helps here only because that noise lies below the pole, where IU noise cancels.

## What is left

The table of contributors in doc/noise_contributors.md shows the remaining noise spread over the elements: the log elements' level-shift sources, the NS reference, and integrator 2's level shift. The level-shift sources have only 0.1 V across them at the fast corner and 200 nA, so they cannot be lengthened. Doubling the current of integrator 2's follower and sink, or raising IU with C1 and C2 scaled to keep the cutoff, are the next steps and have not been tried. Attempt 5 comes from the sign-off run of the extracted core that the README names. The row stays open in signoff/pending.
