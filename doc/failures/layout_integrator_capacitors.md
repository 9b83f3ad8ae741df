# Integrator capacitors too large for one MIM device

## Failure

C1 and C2 of the core are one cap_cmim each of 76 x 76 um in cells/shelt_core.spice. The kit's Magic generator refuses a cap_cmim over 30 um a side ("Capacitor width must be <= 30.0"), the kit's KLayout PCell states 8 pF as its largest value, and the kit's DRC deck limits one MIM device to 5625 um2 (MIM.g), under the 5776 um2 of 76 x 76. The capacitors as they stand in the schematic can't be drawn.

## Cause

The capacitors were sized in the schematic (8.6 pF for the cutoff) without the kit's limit on one device.

## Fix

The drawn core (layout/shelt_core.tcl) makes each of C1 and C2 of eight units of 26.83 x 26.83 um, in a 4 x 4 checkerboard so that the two are common-centroid; by the kit's model (1.5 fF/um2 of area, 0.04 fF/um of edge) eight units give 8.672 pF against 8.676 pF for one 76 x 76 device. LVS compares capacitors by area and perimeter (to 1 %), so the schematic must name the same units: in cells/shelt_core.spice the lines XC1 and XC2 become eight lines each of `cap_cmim w=26.83u l=26.83u` between V1 (or V2) and VDD. Until then the match is shown against a copy of cells/ with that change (signoff/shelt_core.toml, -D cells=FOLDER).
