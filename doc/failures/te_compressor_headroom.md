# Compressor diode in triode at 100 nA

## Failure

With a plain follower (bulk on source) the log-kind element had VEB of 0.04 V at 200 nA at the typical corner and about 0 V at the fast corner. The compressor is a diode-connected element, so its output device ran with the same 0.04 V across source and drain, deep in triode, and its current law no longer matched the saturated expander.

## Cause

The NMOS follower's VGS (0.2 V at 6 uA) cancels nearly all of the output device's VSG at low currents.

## Fix

A level shift of about 6 IU through 22 kohm rppd (0.2 V) between the follower and the output gate raises VEB to 0.19 to 0.28 V at 200 nA over the corners. Two cheaper fixes were rejected. A follower with its well on its gate lowered VGS by only 0.02 V. A narrower output device pushes the element into strong inversion at 50 uA. The shift resistor is 2 um wide to keep its mismatch under 0.2 mV, and low enough that its pole with the output gate stays near 25 MHz.

The shift was later cut to 4 IU (0.13 V at tt) to give the integrators room at 1.08 V and 85 C (doc/failures/cutoff_slow_hot.md). VEB at 200 nA in the te bench is now 0.13 to 0.21 V over the corners, and in the whole circuit VDD less X at 200 nA is 0.16 V or more at every corner and crossing of the hand operating-point runs, above the 0.1 to 0.12 V that the compressor diode needs in weak inversion.
