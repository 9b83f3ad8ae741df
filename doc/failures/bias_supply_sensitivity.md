# Bias: unit current moved 9% over the supply range

## 1 Failure

The first beta multiplier had no cascodes. At the typical corner its unit current rose from 1.57 uA to 1.72 uA as VDD went from 1.08 V to 1.32 V, where 1% was allowed. The current outputs were also 1.0 to 2.3% above the diode-side current, depending on the receiving diode voltage and the corner.

## 2 Cause

The drain of the NMOS mirror transistor on the diode side sits at the PMOS gate line, and the source of the wide PMOS follows VDD, so both see the whole supply change. The Early voltage of the kit's sg13_lv_nmos in weak inversion near 1.5 uA is only 2 to 7 V, even at L = 10 um, so a longer channel did not help (L from 5 um to 10 um cut the change from 9.4% to 6.5%).

## 3 Fix

The wide PMOS and every PMOS mirror output were given a cascode biased at VCP = VDD - VSG(unit) - VSG(cascode), which holds each mirror unit at the VSD of the diode-connected unit. The NMOS mirror transistor on the diode side got a cascode biased at twice the NMOS gate-source voltage. Both bias stacks run at IU/4. The table below gives the result from the bias_dc bench on the schematic.

| Corner | IU span over 1.08 to 1.32 V | Output error over 0.3 to 0.6 V |
|--------|-----------------------------|--------------------------------|
| tt     | 0.58%                       | 0.005%                         |
| slow   | 0.66%                       | 0.006%                         |
| fast   | 0.60%                       | 0.008%                         |
