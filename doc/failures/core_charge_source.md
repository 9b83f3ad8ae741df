# Integrator charge source out of saturation

## Failure

The DC gain of the core fell from 2.14 at 200 nA to 1.91 at 50 uA at the typical corner, and the level shifts showed up to 3 mV between the state and its shifted copy.

## Cause

The 2 IU charge source into each capacitor node was a unit PMOS of W/L 1 with an overdrive near 0.19 V, so at 200 nA, where the state sits 0.23 V below VDD, it left saturation, and its current changed with the state level. A narrow 2 um NMOS sink added DIBL of a few percent over its drain range.

## Fix

The PMOS unit is three 8 um fingers at L = 8 um (overdrive about 0.13 V) and the NMOS unit is L = 8 um. The remaining slope of the DC gain (about -8 % from 200 nA to 50 uA at tt) comes from the output conductance of these sources and of the log elements, and is tracked in the dc bench.
