# Bias: wide single-finger PMOS gives a wrong VSG

## 1 Failure

A diode-connected sg13_lv_pmos of W = 160 um and L = 0.5 um drawn as one finger read VSG = 0.54 V at 1.5 uA at the typical corner. The same device with fingers of 10 um or less reads 0.26 V. With 40 um fingers it reads 0.43 V, so the error sets in somewhere above 20 um per finger. The first beta-multiplier sizing was done with single-finger devices and its weak-inversion figures were wrong by a wide margin.

## 2 Cause

The PSP model of the kit is not valid for single fingers that wide. Nothing warns about it in the simulation log.

## 3 Fix

Every PMOS in cells/shelt_bias.spice is drawn with fingers of 5 um or less (ng set accordingly). The same rule should hold for every other block.
