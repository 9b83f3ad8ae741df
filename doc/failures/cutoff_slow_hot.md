# Cutoff falling with the input at 1.08 V and 85 C

## Failure

At the slow process with its own wcs passives, VDD 1.08 V and 85 C the cutoff of the whole circuit (extracted core) ran from 0.775 MHz at 1 uA down to 0.654 MHz at 30 uA, below the 0.7 MHz limit and with an 18.6 % shift against 15 %. The locked rows run slow at 0 C and fast at 1.32 V, where the cutoff held, and the crossed-corner record ran block benches without an ac run, so the miss was not seen. The project rows cutoff_low_slow_hot and cutoff_shift_slow_hot now run the ac bench at this crossing.

## Cause

X is the compressor's base, VDD less the log element's VEB, and every integrator node below the state hangs from it: the integrator elements' follower outputs G at X less a follower VGS, and the level shifts' CS at X less a PMOS follower VSG. At 30 uA the log element's VEB rises with temperature, and its PTAT level shift (6 IU through RS) rises with it, so X fell to 0.566 V. G sat at 0.17 V against a saturation voltage of 0.25 V of its one-unit sink, and CS sat 50 mV over the sink's cascode source MS, against the cascode's 0.13 V. Both sinks left saturation and the integrators' transconductance fell with the input.

The table below gives the room of each device over its saturation voltage (ngspice's vdss), from hand operating-point runs of the schematic at 200 nA, 1, 30 and 50 uA at the nine corners and crossings that the design is held to, before the fix (commit 211ce6c) and after it (commit fbbd1cb).

| Device                              | Before, 30 uA at ss 1.08 V 85 C | After, 30 uA | After, worst anywhere |
|-------------------------------------|---------------------------------|--------------|------------------------|
| integrator follower sink (G)        | -83 mV                          | +52 mV       | +27 mV at 50 uA, ss 1.08 V 85 C |
| level-shift sink cascode (CS - MS)  | -80 mV                          | +53 mV       | +28 mV at 50 uA, ss 1.08 V 85 C |
| charge source (VDD - state)         | +159 mV at 200 nA, slow         |              | +67 mV at 200 nA, slow |

## Fix

The room at the top (the charge sources at 200 nA and 0 C) was 160 mV, so the whole integrator stack was raised and the bottom devices were made to need less:

1. The log element's level shift runs at 4 IU through RS in place of 6 IU, which lifts X by 80 to 95 mV. Its follower now runs at 6 IU, and the shift source's noise falls with its current.
2. The NB line runs at half its former density, so its sinks saturate about 60 mV lower at 85 C. The log element's sink, the integrator element's sink and the expander's gate sink were widened with it.
3. The integrator element's follower is 5.5u/16u in place of 4u/16u, which moves room from the top to the bottom. At 6u/16u the charge sources kept only 39 mV.
4. The level shifts' PMOS followers are 96 um wide in place of 32 um, which lifts CS by about 16 mV.

Lowering the cascode bias NC was tried and dropped: the sinks then ran in triode, where the drain-induced difference of the two cascodes' sources moved the DC gain by 2 %.

Two side effects had to be repaired. Raising the level shift's drain CS changed the balance of the input element (drain on VSS) against the level shift (drain on CS), which moved the nominal DC error at 200 nA at tt on the schematic from 2.4 to 5.2 %; the charge units are now 3 % wide in place of 1.6 %, which brings it to 2.2 %. The integrator follower's sink is 16 um long against the NB diode's 8 um, so at the new density it carries about 1.8 units at slow where it carried 1.3; the precharge replica's diode had one 4 um finger against the core's 2 um fingers, and its level moved 9 mV from the state, which left the output 2.5 % low at READY at slow on the schematic. Its diode now has 2 um fingers, and its source is sized to the input element's current at rest.

## Result

On the extracted core (`signoff run signoff/shelt.toml` at commit fbbd1cb) the cutoff at the slow process, 1.08 V and 85 C runs from 0.783 MHz at 1 uA to 0.738 MHz at 30 uA, a shift of 6.1 %, and the locked cutoff rows give 0.749 to 1.226 MHz with at most 6.8 % of shift. The nominal DC error is 2.2 / 3.8 / 4.8 % at tt, slow and fast (2.5 / 3.3 / 4.2 % before), and the worst of the 16 mismatch samples 12.1 % at slow. The noise at 1 uA fell from 3.56 / 4.37 / 2.71 to 3.34 / 4.03 / 2.65 nA, because the level-shift sources carry less current. The peaking rose from 1.65 / 1.47 / 1.74 to 1.63 / 1.47 / 1.95 dB, the power-down current at fast from 2.57 to 3.54 uA and the supply current at tt from 224 to 246 uA.
