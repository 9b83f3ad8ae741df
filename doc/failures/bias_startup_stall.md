# Bias: start-up stalled in the zero-current state

## 1 Failure

The first start-up circuit precharged its node SU to VDD in power-down and pulled the PMOS gate line down through a 0.5 um by 4 um NMOS when BIAS_EN rose. At the typical and slow corners the core never started within 5 us, and at the fast corner it took 2.9 us.

## 2 Cause

Three effects added up. The enable transistor under the kick device couples SU down from VDD to about 0.5 V within the edge, because SU had only gate capacitance. The kick current was then well below 1 uA against about 20 pF of PMOS gate capacitance on the gate line, so the line moved by 0.1 V only. The NMOS cascode of the diode side is biased from a copy of the core current, so with the core barely on that cascode stayed off and the loop could not take over. Once the kick ends with the core at a few nA, the core grows by one e-fold in several microseconds, because its transconductance is tiny against the gate-line capacitance.

## 3 Fix

SU holds a cap_cmim of 8 um by 8 um, the kick device is 1 um by 2 um, and a second kick device holds VCP low during the kick so every cascode is open. The discharge device that ends the kick is a full copy of the core current. A kick of one third of that strength still starts the core within 0.85 us at the typical and slow corners, while 5 um by 5 um of cap_cmim with the same weak kick took 1.5 us and 3 um by 3 um stalled. The kick drives IB_CORE to a peak of 29 to 39 uA and VSET up to about VDD for a few hundred nanoseconds.

## 4 Power-down leakage found on the way

With the discharge device returned to VSS, it leaked 0.12 uA at the fast corner from the precharged SU node. It now returns to the source of the enable transistor, which is off in power-down, and the block draws 0.11 uA in power-down at the fast corner.
