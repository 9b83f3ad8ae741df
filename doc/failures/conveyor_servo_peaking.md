# Conveyor: peaking of the input transfer

## 1 Failure

With a pure integrating servo, the current transfer from SENSE to X at 1 uA peaked by a factor of 1.25 near 1 MHz at the fast corner and still fell 3 dB at 2.56 MHz. With four times the servo current it peaked by 2.6 at 1 uA and by 15 at 50 uA, where the phase margin was -2 degrees. A first PI servo, with its zero set by an NMOS diode biased from the replica, raised the peaking to 1.87 at 2.5 MHz.

## 2 Cause

An integrating servo adds a zero at its own crossing to the transfer from SENSE to X, which gives peaking for any useful bandwidth. In the first PI servo the diode voltage followed the replica current, which follows the signal, so the diode moved by about the gate swing itself and fed it back to SERVO through the capacitor as positive feedback.

## 3 Fix

The proportional part is the channel of MPZ at zero drain current. Its gate is on the replica mirror, so its conductance follows the input, while node Z stays at VDD and carries no bias movement. The integral capacitor of 1.5 pF puts the zero near a third of the sense pole. The transfer now peaks by 0.39 dB at most at 1 uA, the -3 dB point is 3.56 MHz or more at 1 uA, and the phase margin is 99 degrees or more at ISRC = 0, 200 nA and 50 uA.
