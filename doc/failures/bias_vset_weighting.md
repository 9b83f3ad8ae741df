# Bias: VSET cannot be flat at 40 C and within 15 mV over the corners

## 1 Failure

VSET was then the sum of a divided NMOS gate-source voltage in weak inversion and IU through rppd. Weighted for zero slope at 40 C at the typical corner, the gate-source voltage is not divided at all (RC removed, RA = 26 kohm), and VSET then reads 0.401 V at the typical corner, 0.440 V at slow and 0.368 V at fast on the schematic. That is a spread of 72 mV against the 15 mV allowed.

## 2 Cause

The corners tie the process to the temperature (ss at 0 C, ff at 85 C). The gate-source voltage moves by about 0.13 V between the slow and fast corners, mostly from the threshold voltage, and any weight that cancels the temperature slope passes that process spread on to VSET.

## 3 Fix adopted at the time

The weights were chosen instead to make VSET equal at the slow and fast corners, with RA = 268 kohm and RC = 566 kohm. The table below gives the result from the bias_dc bench on the schematic.

| Corner | VSET at the corner | Slope at 40 C | VSET at 0 C | VSET at 85 C |
|--------|--------------------|---------------|-------------|--------------|
| tt     | 0.397 V            | +0.50 mV/K    | 0.384 V     | 0.427 V      |
| slow   | 0.408 V            | +0.49 mV/K    | 0.408 V     | 0.450 V      |
| fast   | 0.407 V            | +0.53 mV/K    | 0.361 V     | 0.407 V      |

The spread over the three corners is 11 mV. The zero slope at 40 C is not met.

## 4 Outcome

The specification holds over 0 to 85 C at every process, not only at the three corners. The crossed corners showed the risk that this weighting left open. VSET reached 0.456 V at ss and 85 C and fell to 0.356 V at ff and 0 C. The falling term is now the emitter-base voltage of a substrate PNP, whose spread over the corners is a few mV, and RA and RC were changed to 243 and 157 kohm. The note "Bias: VSET left its window at the crossed corners" gives the design and its figures.
