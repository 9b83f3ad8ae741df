# SHELT

SHELT is a log-domain current-sense front end for power telemetry on IHP SG13G2 sg13_lv devices at 1.2 V. It takes a load-current replica of 200 nA to 50 uA from its SENSE pin, holds that pin at 0.4 V, filters the current with a second-order 1 MHz Butterworth low-pass in the log domain, and returns twice the filtered current into an on-chip 4.4 kohm rppd load at OUT. Every exponential device is a wide-dynamic-range translinear element (doc/translinear_element.md). A power-down pin and a wake-up sequencer clocked at 10 MHz bring the front end up from power-down and raise READY when OUT is valid.

## 1 Block diagram

The signal path, the bias and the control are shown below.

```
SENSE --[conveyor]--X--[compressor]--[integrator 1]--V1--[integrator 2]--V2--[expander]--OUT
 0.4 V   CG + servo      log TE, diode   TE + C1 + IU  <--feedback TE--  TE + C2 + IU   4 log TE, RL 4.4 kohm
            |                 |                 |                            |
         [bias: beta multiplier, PTAT IU, start-up, VSET]      [precharge: replica of the rest state -> C1, C2]
PD, CLK -> [sequencer] -> bias_en, pre, ready
```

| Pin   | Direction | Function                                                  |
|-------|-----------|-----------------------------------------------------------|
| VDD   | supply    | 1.08 to 1.32 V, ramped only while PD is high              |
| VSS   | ground    |                                                           |
| SENSE | input     | replica current out of the pin, 200 nA to 50 uA, at 0.4 V |
| OUT   | output    | 2 x IIN into 4.4 kohm, 1.8 mV to 0.44 V                   |
| PD    | input     | power-down, asserted high                                 |
| CLK   | input     | 10 MHz sequencer clock                                    |
| READY | output    | asserted when OUT is valid                                |

## 2 Results

The table below gives each row of the specification as judged by `signoff run signoff/shelt.toml` at commit bdcc97d, whose circuits and benches this landing carries unchanged (ngspice 45, IHP SG13G2 models, run by hand before the clean-clone CI run). Every figure comes from the schematic: the core is drawn and extracted, but the whole-circuit benches still simulate its schematic, which carries no wire loads since the core was drawn (see 2.1 and signoff/pending). The dc row is the worst of 16 fixed-seed mismatch samples at each corner, with the nominal value in brackets; every other figure is the worst over its sweep. Rows marked open are listed in signoff/pending with their reason.

| Row | Limit | tt | slow | fast | State |
|-----|-------|----|------|------|-------|
| DC transfer error, worst of 16 samples (nominal) | 15 % | 15.3 % (3.6 %) | 15.9 % (5.3 %) | 13.8 % (5.1 %) | open |
| Sense node error | 25 mV | 3.6 mV | 8.2 mV | 7.8 mV | met |
| Lowest cutoff, 1 to 30 uA | 0.7 MHz | 0.953 MHz | 0.707 MHz | 1.211 MHz | met |
| Highest cutoff, 1 to 30 uA | 1.3 MHz | 1.040 MHz | 0.832 MHz | 1.304 MHz | open |
| Cutoff shift, 1 to 30 uA | 15 % | 9.1 % | 17.7 % | 7.7 % | open |
| Input-referred noise, 1 kHz to 1 MHz at 1 uA | 3 nA | 3.60 nA | 4.49 nA | 2.82 nA | open |
| Gain error at 100 kHz, whole circuit | 15 % | 1.8 % | 3.3 % | 4.9 % | met |
| Power-down to READY | 5 us | 4.45 us | 4.45 us | 4.45 us | met |
| Output error at READY, 10 uA | 2 % | 0.38 % | 5.2 % | 0.01 % | open |
| Supply current at 10 uA | 450 uA | 209 uA | | | met |
| Power-down current, clock running | 5 uA | (0.82 uA) | | 3.29 uA | met |
| Lowest phase margin of every loop | 45 deg | 67.9 deg | 67.7 deg | 59.3 deg | met |
| Bias start-up to 2 % | 1.5 us | 1.14 us | 1.46 us | 0.98 us | met |
| Sequencer bench failures, unknown outputs | 0, 0 | 0, 0 | | | met |
| Model cutoff against transistors | 10 % | | | | open, model not built |
| Sequencer flow slack and violations | 0 | | | | open, flow not built |

The project's own rows, from the same run, are below.

| Row | Limit | tt | slow | fast | State |
|-----|-------|----|------|------|-------|
| Peaking of the closed-loop response, 200 nA to 30 uA | 0.5 dB | 1.43 dB | 1.26 dB | 1.49 dB | open |
| Output error at READY, 200 nA | 2 % | 21.9 % | 12.8 % | 43.6 % | open |
| Output error at READY, 50 uA | 2 % | 0.74 % | 10.5 % | 0.08 % | open |
| Output 15 us after a start with the compressor starved | 15 % | 3.6 % | 5.3 % | 4.7 % | met |

The whole bench also prints each bias line's settling time after PD falls; the bias phase ends 2.6 us after the fall. In that run NB, PB, NS, NC and the replica's PBP settled in 1.34 / 1.66 / 2.23 / 2.18 / 1.07 us at tt, 1.78 / 2.26 / 2.83 / 2.77 / 1.39 us at slow and 1.23 / 1.41 / 3.15 / 3.15 / 0.93 us at fast. The blocks' shortest benches at six crossings of supply, temperature and process are recorded by `make crossed` in runs/crossed.txt; the misses there are the core's output above 0.5 V at 50 uA, VSET at the temperature extremes and the sequencer's power-down current. The design review record is doc/design_review.rst, and each design failure has a note in doc/failures/.

### 2.1 Drawn core

The translinear core (compressor, both integrators, expander with the feedback element and the load, bias lines, C1 and C2) is drawn by layout/shelt_core.tcl from the kit's device generators and checked by `signoff run signoff/shelt_core.toml`: zero DRC errors in the kit's KLayout deck, an LVS match of the core and of its element and load cells, extraction with wiring capacitance, the core's gain at 1 uA on the extracted netlist, and a planted layout fault (the compressor element's collector and base straps swapped), which LVS catches. The core measures 662.8 x 249.6 um (165,438 um2, loosely packed) with 5.6 pF of extracted wiring capacitance; the picture is doc/shelt_core_layout.png. In a hand run of signoff/shelt.toml with the extracted core listed, the figures at tt and fast followed the schematic's (highest cutoff 1.220 MHz at fast), while single operating points at the slow corner fell into the bias block's zero-current state, so the whole-circuit benches stay on the schematic for now.

## 3 Use

The project needs `signoff`, the sign-off command of this workplace, besides ngspice, Icarus Verilog, Yosys, Magic, KLayout, Tcl and the IHP SG13G2 kit under PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending.

Main job, the whole circuit at the typical corner with its sequencer, printing its figures:

    make whole

Tests, as CI runs them (build, own tests, then `signoff run` on every configuration in signoff/):

    .ci/run

Other targets: `make layout` (the drawn core into build/layout), `make sequencer` (the RTL bench), `make te` (the element's VEB at three corners), `make wakeup` (wake-up at 200 nA and 50 uA at every corner, recorded in runs/wakeup.txt), `make crossed` (each block's shortest bench at six crossed corners, recorded in runs/crossed.txt).

## 4 Files

| Folder    | Contents                                                           |
|-----------|--------------------------------------------------------------------|
| cells/    | one SPICE subcircuit for each block, and the top cell shelt.spice  |
| rtl/      | the wake-up sequencer in SystemVerilog                             |
| benches/  | ngspice decks of the sign-off rows and of the blocks               |
| scripts/  | Tcl measurements run after the decks, and the netlist converter    |
| tests/    | tests of the measurements, the sequencer bench and their cases     |
| signoff/  | the sign-off configuration, the locked limits and the pending list |
| layout/   | Magic Tcl scripts of the core, its elements and its load           |
| runs/     | records of the long make targets, failures too                     |
| doc/      | the element and level plan, the design review, failure notes       |
