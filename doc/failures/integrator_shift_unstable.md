# Level-shift active diodes unstable

## Failure

The first loop run of the core gave phase margins of 4 degrees for the first integrator's level shift and -13 degrees for the second, both with crossings near 30 to 60 MHz, at every input current.

## Cause

The shift is an active diode whose loop runs through the high-impedance drain node CS, the PMOS follower and the element's own follower, with no dominant pole. The second shift drives five log elements, which load the follower output further.

## Fix

A 1.2 pF cap_cmim at CS sets a dominant pole near 6 MHz, and the PMOS follower runs at 3 IU instead of IU. The margins are now 75 to 88 degrees (first shift) and 54 to 74 degrees (second shift) at the typical corner, from the loop bench on the schematic.
