# Conveyor: replica of a different finger width

## 1 Failure

The replica common gate was a single 1 um finger beside a 30 um single-finger main device, for 1/31 of the input. It carried 51 nA at 10 uA input, which is 1/196, so the servo bias was six times below its design value.

## 2 Cause

The kit PSP model has a strong width dependence in weak inversion. A ratio set by unequal single-finger widths is not the width ratio.

## 3 Fix

The main device is 30 fingers of 2 um and the replica is one finger of 2 um, which gives 1/31 of the input within 6 % at the three corners. The tail and PI copies (MPT, MPZ) and the floor and limit references are also built from fingers of their reference width.
