# Ratioed devices of unequal finger width

## Failure

The first translinear element used a replica of 0.8 um width beside a 40 um output device, for a 1:50 copy of the output current. At the same gate voltage in weak inversion the replica carried three times the current of the output device instead of 1/50, and the predistortion collapsed the element's log slope to half its value. The same effect made a 12 um NMOS sink carry 1.3 times its nominal ratio against a 2 um reference, and a 48 um single-finger PMOS carry a quarter of its ratio against 24 um.

## Cause

The kit's PSP model has strong width dependence in weak and moderate inversion (narrow- and wide-width effects), so a current ratio set by unequal single-finger widths is not the width ratio.

## Fix

Every ratioed pair is now built from fingers of one width: the replica is one finger of the output device (ng), and mirror outputs use ng multiples of the reference finger. The te bench shows E and C currents equal within 0.25 %.
