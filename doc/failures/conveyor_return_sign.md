# Conveyor: replica current returned the wrong way

## 1 Failure

The first return path mirrored the replica current with a PMOS copy into SENSE. At the typical corner X then carried 1.56 % less than the input at 50 uA, and the error grew with the replica share.

## 2 Cause

The replica common gate takes its current out of the same SENSE node as the main device, so the main device carries the input less the replica current. A current pushed into SENSE lowers the main current further, by the same amount again. Only a current pulled out of SENSE, or out of X, gives the main device the whole input.

## 3 Fix

A copy of the replica current is now pulled out of SENSE by an NMOS sink (MNST, MNSB), fed through MPR and a diode. SENSE holds the sink drain near 0.4 V, which is closer to its diode voltage than X (0.46 to 1.13 V) would be. The conveyor_dc bench shows X within 0.42 % of ISRC + 0.4 V / 10 Mohm at the three corners.
