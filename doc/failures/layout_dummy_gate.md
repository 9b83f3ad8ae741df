# Dummy units counted as devices

## Failure

The first matched arrays of the core had a dummy unit at each end of each row, with its drain tied to its source and its gate on the row's gate line (PB for the charge sources, NS for the level-shift sinks), which keeps the poly of the end units alike. LVS found one PMOS and one NMOS more in the layout than in the schematic, a PMOS with its source and drain on VDD and its gate on PB.

## Cause

The match drops a shorted dummy only when all its terminals are on one net; a dummy whose gate is on a signal line is a device.

## Fix

The gate line of each unit row (unitrow in layout/shelt_core.tcl) now spans the real units only, and each dummy's gate contact is tied in Metal1 to its drain, which is on the source strap: the dummies are dropped and the core matches (134 devices and 15 ports).
