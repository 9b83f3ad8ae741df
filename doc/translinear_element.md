# SHELT translinear element and level plan

## 1 Element

Every exponential device of the filter is a translinear element (TE) with terminals E, B and C. Its output device is a PMOS whose n-well is tied to its source E, and whose gate is driven from B through an NMOS follower. The follower sits in the kit's isolated p-well with its bulk on its own source, so the incremental gain from B to the gate is one, and its VGS subtracts from the output device's VSG. The follower's shift therefore opposes the output VSG, which is what lets the element work at 1.08 V. The published element stacks two VSG in the same direction and needs about 1 V.

A compensation capacitor from B to the output gate (cap_cmim) makes the gate follow B above the follower's pole, as in "A Translinear, Log-Domain FPAA on Standard CMOS Technology" (IEEE JSSC, 2012), Section II-B.

Two kinds are used. They differ in follower density, so their VEB differ by about 0.25 V, and each kind appears rising and falling equally often in the loop from the compressor to the expander, so the difference cancels in the DC gain.

| Kind | Used in | Output device | Follower | Extra |
|------|---------|---------------|----------|-------|
| log (shelt_te) | compressor, 4 expander elements, feedback element | 40u/1u in 20 fingers | 80u/1u in 4 fingers at 6 IU | replica finger, predistortion mirror x16, level shift 4 IU x 22 kohm, power-down switches |
| integrator (shelt_te_int) | input and level-shift elements of both integrators (the precharge replica copies its sizes) | 20u/1u in 10 fingers | 5.5u/16u on an 8u/16u sink | none |

The log kind spans 200 nA to 50 uA and leaves weak inversion above a few microamperes. One finger of its output device (1/20) is a replica whose current, mirrored 16 times, is added to the follower's current. The follower's VGS then rises with the output current and lifts the output device's VSG faster than VEB, which is the predistortion of the published element, made with a mirrored copy of the element's own current. The replica's source is on VDD rather than on E, so E and C carry the same current. This kind is only used with E on VDD.

The integrator kind runs within a decade of IU, where its output device stays in weak inversion, so it carries no predistortion chain and its E and C currents are equal by construction.

## 2 Measured VEB

The table below gives VEB from the te bench on the schematic (`signoff sim signoff/shelt.toml te --corner CORNER` at commit fe6c4b8), with the deviation of ln(IC) from a least-squares line over 200 nA to 50 uA and the slope of that line.

| Corner | 200 nA | 1 uA | 10 uA | 50 uA | Deviation | Slope | Integrator kind at IU |
|--------|--------|------|-------|-------|-----------|-------|-----------------------|
| tt     | 0.178 V | 0.233 V | 0.322 V | 0.410 V | 49 % | 40.9 mV | -0.093 V |
| slow   | 0.207 V | 0.256 V | 0.338 V | 0.424 V | 56 % | 38.3 mV | -0.067 V |
| fast   | 0.128 V | 0.198 V | 0.301 V | 0.398 V | 36 % | 47.4 mV | -0.149 V |

E and C currents agree within 0.26 % for the log kind and within 0.001 % for the integrator kind at every corner, against the 1 % that the element needs. The deviation from a pure exponential stays large at the top of the range. It does not set the DC gain or the cutoff, because the compressor, the feedback element and the expander elements are identical and run at the same current at rest, so their law cancels, and the integrator elements stay near IU. It matters for large-signal distortion, which the model carries.

## 3 Level plan

The levels are held with VDD emitters and two kinds of element, not with an emitter rail. X is VDD less the log kind's VEB, and every integrator node follows it at rest: the states sit at X plus the integrator kind's VEB at IU (within about 90 mV of X), the integrator followers' outputs G a follower VGS (about 0.4 V) below X, and the level shifts' CS nodes a PMOS follower VSG below X. The room is therefore bounded from both sides. At 200 nA and 0 C, where X is highest, the charge sources above the states need their saturation voltage. At 30 to 50 uA and 85 C with 1.08 V, where X is lowest, the followers' sinks below G and the sink cascodes below CS need theirs.

The table below gives the smallest room over the saturation voltage that ngspice reports for each of these devices, from hand operating-point runs of the schematic at 200 nA, 1, 30 and 50 uA at tt, slow and fast and at ss, tt and ff with 1.08 V and 85 C and with 1.32 V and 0 C (commit fbbd1cb).

| Device                                   | Smallest room | Where                       |
|------------------------------------------|---------------|-----------------------------|
| charge sources, VDD less the state       | 67 mV         | 200 nA, slow                |
| integrator follower sinks, at G          | 52 mV at 30 uA, 27 mV at 50 uA | ss, 1.08 V, 85 C |
| level-shift sink cascodes, CS less MS    | 53 mV at 30 uA, 28 mV at 50 uA | ss, 1.08 V, 85 C |

The window is set by the log kind's level shift (4 IU through RS), which moves X and all these nodes together, by the integrator follower's width, which moves room from the charge sources to the sinks, and by the NB line's density, which sets the sinks' saturation voltage. X stays 0.1 V or more above the 0.55 V that the common gate needs, and the dc bench prints X's margin and the states' margins at every input current.

The level shifts between the integrators are integrator-kind elements connected as active diodes (a PMOS follower from C to B), because the integrator kind's VEB is near zero and a plain diode would leave its output device without drain voltage.

## 4 Layout note on the isolated p-well

Every element's follower is an NMOS with its bulk on its source, which needs the kit's isolated p-well (a p-well inside an n-type isolation ring over the buried n-layer), tied to its source, with the isolation ring on VDD. Magic's extraction of the kit takes the substrate as p-well outside the isolation, so such a well is a node of its own. Both element kinds were drawn alone first (layout/shelt_te.tcl, layout/shelt_te_int.tcl) and extracted with `signoff extract`: the follower's bulk extracts as its own source and LVS matches; with the buried layer removed, LVS fails with the source shorted to VSS, as it must. The drawn core (layout/shelt_core.tcl) places the element cells as they are, and its configuration (signoff/shelt_core.toml) checks them again with the core.
