# Bias: VSET left its window at the crossed corners

## 1 Failure

VSET was the sum of a divided NMOS gate-source voltage (XMNV in weak inversion) and IU through rppd, weighted to make the slow and fast corners equal. That left a slope of +0.5 mV/K. At the crossed corners of supply and temperature, VSET ran from 0.356 V (ff, 0 C) to 0.456 V (ss, 85 C) against 0.385 to 0.415 V, which alone would take the sense node outside its 25 mV window.

## 2 Cause

The falling term followed the threshold voltage. The locked slow and fast corners pair ss with 0 C and ff with 85 C, so equal values there hid a process spread behind a temperature slope. Taken apart, the gate-source voltage spread by 80 to 95 mV between ss and ff at a fixed temperature, and no weighting of it against IU R can be flat in temperature and tight over process at once. The note "Bias: VSET cannot be flat at 40 C and within 15 mV over the corners" gives the flat-weighted case (72 mV over the three locked corners).

## 3 Fix

The falling term is now the emitter-base voltage of a substrate PNP (pnpMPA, emitter 2 x 10 um, collector and base on VSS), fed by its own copy of IU (XMVE) at node VE. RA runs from VE to VSET, RC from VSET to VSS, and the cascoded copy of IU (XMV, XMVC) still feeds VSET, so

VSET = VEB RC / (RA + RC) + IU RA RC / (RA + RC).

This is a divided bandgap. VEB extrapolates to about 1.23 V at 0 K and its spread over the kit's PNP corners is a few mV, so RA = 243 kohm and RC = 157 kohm give a flat VSET near 0.40 V at every process. The weights were solved at the typical corner for 0.4015 V at 40 C and equal values at 0 and 85 C, which centres the spread of the other corners on 0.400 V.

XMVE has no cascode, because VE (0.57 to 0.69 V) sits above the compliance that VCO leaves. RA takes most of IU from VE when cold, so XQV runs at 0.16 to 0.22 uA at 0 C and at 1.0 to 1.3 uA at 85 C. XCV is unchanged. The resistance seen by XCV fell from 182 kohm to 95 kohm, so VSET carries less resistor noise than before.

## 4 Attempts

The attempts below are from the schematic. The hand sweep runs the bias block as the bias_dc bench connects it, over process tt, ss and ff, rppd and PNP corners typ, wcs and bcs each, supply 1.08 and 1.32 V (1.2 V at tt) and 0 to 85 C in 5 C steps, and gives the lowest and highest VSET of all 45 corner sets.

| Attempt | Change                                                                      | VSET, hand sweep   |
|---------|-----------------------------------------------------------------------------|--------------------|
| 0       | NMOS VGS divided, weights equal at slow and fast (design before this note)  | 0.355 to 0.458 V   |
| 1       | NMOS at another inversion level, see below                                  | not built          |
| 2       | PNP on VE from two units of IU, RA and RC sized for IU = 0.75 uA             | 0.544 to 0.613 V   |
| 3       | VE from one unit of IU, RA 242 kohm and RC 158 kohm solved at tt for 0.400 V | 0.395 to 0.402 V   |
| 4       | as 3, VE from two units of IU, RA 289 kohm and RC 160 kohm                    | 0.397 to 0.404 V   |
| 5       | as 3, emitter 2 x 10 um, solved for 0.4015 V at 40 C (kept)                  | 0.396 to 0.404 V   |

Attempt 1 was judged from single NMOS diodes at 0.75 uA and a fixed temperature, W/L from 20 down to 1/40. The gate-source voltage spread between ss and ff was 81 mV at W/L 20, 96 mV at W/L 1, 77 mV at W/L 1/10 (near the zero-temperature-coefficient point) and 91 mV at W/L 1/40, at 0 C and at 85 C alike. Any weight large enough to cancel the PTAT term's slope passes about half of this on to VSET, so the inversion level cannot close the window.

Attempt 2 used half the real IU, which is 1.5 uA at the typical corner. Attempt 4 met the window as well, but with one more unit of supply current and no gain in spread, so it was not kept.

## 5 Result

The table below gives VSET from the bias_dc bench (`signoff sim`) at the locked corners, before (the design of attempt 0) and after the fix.

| Corner | VSET before | VSET after | After, 0 C | After, 85 C | Slope at 40 C, after |
|--------|-------------|------------|------------|-------------|----------------------|
| tt     | 0.397 V     | 0.402 V    | 0.399 V    | 0.399 V     | -0.02 mV/K           |
| slow   | 0.408 V     | 0.397 V    | 0.397 V    | 0.397 V     | -0.02 mV/K           |
| fast   | 0.407 V     | 0.402 V    | 0.401 V    | 0.402 V     | -0.02 mV/K           |

The table below gives VSET at the ends of the temperature sweep from the bias_dc bench at the crossed corners, run as the crossed target runs it. The figures before are from the recorded crossed runs of the design at commit 9f12607.

| Corner          | Before, 0 C | Before, 85 C | After, 0 C | After, 85 C |
|-----------------|-------------|--------------|------------|-------------|
| ss_cold_high    | 0.412 V     | 0.455 V      | 0.400 V    | 0.399 V     |
| ff_hot_low      | 0.357 V     | 0.402 V      | 0.399 V    | 0.400 V     |
| ss_hot_low      | 0.410 V     | 0.453 V      | 0.398 V    | 0.398 V     |
| ff_cold_high    | 0.358 V     | 0.404 V      | 0.400 V    | 0.402 V     |
| ss_passives_bcs | 0.413 V     | 0.456 V      | 0.399 V    | 0.399 V     |
| ff_passives_wcs | 0.356 V     | 0.401 V      | 0.399 V    | 0.401 V     |

## 6 Side effects

The extra unit of IU and the larger load on the G line show in the startup bench. The table below compares the bench before and after at the locked corners.

| Corner | Supply current, before | Supply current, after | Start-up, before | Start-up, after |
|--------|------------------------|-----------------------|------------------|-----------------|
| tt     | 11.8 uA                | 13.3 uA               | 1.07 us          | 1.14 us         |
| slow   | 9.6 uA                 | 10.8 uA               | 1.18 us          | 1.27 us         |
| fast   | 16.0 uA                | 18.0 uA               | 0.98 us          | 1.04 us         |

At the crossed corners the slowest start-up is now 1.35 us at ff_cold_high (1.12 us before), against 1.5 us. The VSET peak during the start-up kick fell from 0.68 to 0.63 V at slow. The noise bench at tt gave 3.57 nA rms input-referred against 3.60 nA before. The sense_node row of the dc bench gave 2.3 / 4.5 / 3.5 mV (tt / slow / fast), and 8.5 mV at slow before.

The PNP takes its parameters from the kit's HBT corner library. The locked slow and fast corners set it to wcs and bcs. The crossed corners keep it typical, and the hand sweep shows its corners move VSET by less than 1 mV.
