# Peaking of the pole pair

## Failure

A Butterworth pair has no peaking, but the ac bench of the first cut, normalised to 10 kHz, peaked by 1.45 dB at 1 uA and 2.6 dB at 200 nA at tt, and fell 16 dB at twice the cutoff against 12.3 dB. The stability row read 27.6 degrees at fast in the filter-feedback loop at 200 nA.

## Cause

Excess phase in the loop raises Q. Two sources were found:
- The compressor's X node: its pole is gm of the compressor diode over about 1 pF on X, near 1 MHz at 200 nA (100 nA in the compressor) and near 5 MHz at 1 uA. Its share falls with input current, as the peaking does (2.6, 1.4, 0.9, 0.5, 0.3 dB from 200 nA to 30 uA).
- The level shifts: their closed-loop bandwidth is the crossing of their active diodes, about 4 MHz, which adds about 15 degrees each at 1 MHz.

The stopband flattening near 10 MHz was not traced.

## State

No fix has been made for the peaking itself. The level-shift loops now cross near 4.2 MHz with 82 to 90 degrees at tt, and the filter-feedback loop no longer crosses one at tt, so the stability row is met at every corner (see the README's table). The peaking stands at 1.35 to 1.55 dB worst over 200 nA to 30 uA in the last sign-off run, against the project's 0.5 dB row, which stays open in signoff/pending.

The loop-gain convention of the stability figure was checked when the two measurement libraries were merged: the filter-feedback loop's double-injection gain is -0.36 at DC at tt and 200 nA, and its margin is taken against +1, so the figure of this loop depends on the convention more than on the circuit. The closed-loop peaking is the figure to design against.

A level shift of three elements in parallel, which would triple its crossing, was tried for the wake-up and spoiled the DC gain at slow (doc/failures/core_gain_systematic.md).
