# Conveyor: NMOS mirrors and switches in weak inversion

## 1 Failure

With single NMOS mirrors of 1 um by 2 um, the servo settled SENSE 7.2 mV above VSET at 200 nA at the typical corner, and its DC gain was about 31. At the fast corner the return sink carried 18 % more than its diode at 8 nA, which put 0.9 % of extra current into X. Two power-down devices added their own errors at the fast corner. A pull-down on the return diode node drew 3.7 nA of its 8 nA, and the off switch below the keep-alive amplifier pulled CGG down enough to move SENSE by 4 mV.

## 2 Cause

The kit NMOS in weak inversion gains 55 % in current from 0.2 V to 0.9 V of drain voltage at L = 2 um and still 31 % at L = 8 um, while the PMOS gains 1 to 4 %. A diode at a few nA sits at only 70 to 100 mV of VGS at 85 C, so its mirror output at 0.4 V or more differs both by this effect and by the diode's own unsaturated channel. An NMOS held off at VGS = 0 conducts a large part of such a branch at 85 C.

## 3 Fix

Every NMOS mirror in the servo is cascoded, with its cascode gate on a stacked diode, so each mirror drain sits at its diode voltage. A limit of 2 uA on the tail (MPL) keeps the stacked diodes within the headroom at 50 uA and 1.08 V. The return mirror is self-cascoded at W/L of 1/16 and its sink is 0.9 of the diode, which centres its error between +11 % at 8 nA (fast) and -11 % at 1.6 uA. NMOS diode nodes carry no pull-down, and the keep-alive switch sits in the source of its amplifier at L = 10 um. SENSE is now within 1.7 mV of VSET at every corner, and X within 0.42 %.
