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

The table below gives each row of the specification as judged by `signoff run signoff/shelt.toml` at commit 6e33867 (ngspice 45, IHP SG13G2 models, run by .ci/run in a clean clone six runs at a time, figures from its report.json and values.csv). Every figure of the dc, ac, noise, loop, latch, whole, wakeup and power benches comes from the whole circuit with the drawn core extracted (wiring capacitance, signoff/shelt_core.toml) and the other blocks as schematics; the power bench simulates the sequencer as the routed netlist of kit cells with its extracted wiring capacitance. The start-up figure comes from the bias block's schematic and the model rows from the Verilog-A model fitted at each corner (doc/model.md). The dc row is the worst of the nominal run and 16 fixed-seed mismatch samples at each corner, and every other figure is the worst over its sweep. signoff's own table marks every row "on the schematic", although its run folders hold the extracted core. Rows marked open are listed in signoff/pending with their reason.

| Row | Limit | tt | slow | fast | State |
|-----|-------|----|------|------|-------|
| DC transfer error, worst of 16 samples and nominal | 15 % | 9.7 % | 8.9 % | 10.3 % | met |
| Sense node error | 25 mV | 2.1 mV | 5.0 mV | 3.7 mV | met |
| Lowest cutoff, 1 to 30 uA | 0.7 MHz | 0.913 MHz | 0.749 MHz | 1.152 MHz | met |
| Highest cutoff, 1 to 30 uA | 1.3 MHz | 0.975 MHz | 0.793 MHz | 1.226 MHz | met |
| Cutoff shift, 1 to 30 uA | 15 % | 6.8 % | 6.0 % | 6.4 % | met |
| Input-referred noise, 1 kHz to 1 MHz at 1 uA | 3 nA | 3.34 nA | 4.03 nA | 2.65 nA | open |
| Gain error at 100 kHz, whole circuit | 15 % | 0.67 % | 2.7 % | 3.4 % | met |
| Power-down to READY | 5 us | 4.85 us | 4.85 us | 4.85 us | met |
| Output error at READY, 10 uA | 2 % | 0.25 % | 0.54 % | 0.27 % | met |
| Supply current at 10 uA | 450 uA | 246 uA | | | met |
| Power-down current, clock running | 5 uA | | | 3.54 uA | met |
| Lowest phase margin of every loop | 45 deg | 58.8 deg | 57.8 deg | 56.7 deg | met |
| Bias start-up to 2 % | 1.5 us | 1.14 us | 1.27 us | 1.04 us | met |
| Model cutoff against transistors, 1 uA | 10 % | 3.0 % | 0.7 % | 6.5 % | met |
| THD at 100 kHz on the model, stretch | -40 dBc | -68.2 dBc | -62.9 dBc | -75.5 dBc | met |
| Sequencer bench failures, unknown outputs | 0, 0 | 0, 0 | | | met |
| Sequencer flow setup slack, slow and fast | 0 ns | 78.78 ns, 79.52 ns | | | met |
| Sequencer flow hold slack, slow and fast | 0 ns | 0.175 ns, 0.080 ns | | | met |
| Sequencer flow violations | 0 | 0 | | | met |

The flow rows are the stock OpenROAD flow's own slow and fast corners with a 5 % derate, printed once (doc/sequencer.md). The project's own rows, from the same run, are below.

| Row | Limit | tt | slow | fast | State |
|-----|-------|----|------|------|-------|
| Peaking of the closed-loop response, 200 nA to 30 uA | 0.5 dB | 1.62 dB | 1.47 dB | 1.95 dB | open |
| Output error at READY, 200 nA | 2 % | 0.88 % | 3.81 % | 1.30 % | open |
| Output error at READY, 50 uA | 2 % | 0.27 % | 0.67 % | 0.20 % | met |
| Output 15 us after a start with the compressor starved | 15 % | 2.3 % | 3.7 % | 4.8 % | met |
| Model cutoff, 1 uA, own window | 0.7 to 1.3 MHz | 0.946 MHz | 0.788 MHz | 1.146 MHz | met |
| Model DC gain error, 1 uA | 15 % | 1.2 % | 0.7 % | 4.9 % | met |
| Lowest cutoff at slow, 1.08 V and 85 C, 1 to 30 uA | 0.7 MHz | | 0.738 MHz | | met |
| Cutoff shift at slow, 1.08 V and 85 C, 1 to 30 uA | 15 % | | 6.1 % | | met |

The output errors at READY are those of the three corners alone. At the slow process, 1.32 V and 0 C, inside the operating conditions, the output at 200 nA is still far from its final value when READY rises and settles about 3 us later, so that row fails there by far more than at slow. The THD row is the model's own figure and lies below the transistors' distortion at the same condition, so it is not the chip's THD.

The three planted faults of this configuration (a bias resistor drawn short, which moves the model's cutoff out of its window; the start-up kick drawn ten times too long, which the startup row catches at slow; and a precharge phase one cycle short in the RTL, which the sequencer bench catches) were each caught in that run, and the drawn core's layout fault is caught by signoff/shelt_core.toml. The whole bench also prints each bias line's settling time after PD falls; the bias phase ends about 2.4 us after the fall, and the line filters stay shorted through the precharge. In that run NB, PB, NS, NC and the replica's PBP settled within 2 % in 2.00 / 1.89 / 2.49 / 2.47 / 1.00 us at tt, 2.39 / 2.45 / 2.91 / 2.62 / 1.18 us at slow and 1.93 / 1.66 / 2.48 / 2.48 / 0.89 us at fast. The blocks' shortest benches at six crossings of supply, temperature and process are recorded by `make crossed` in runs/crossed.txt, and the whole-circuit dc (with its 16 samples), ac, whole and loop benches at six crossings of supply and temperature by `make crossings` in runs/crossings.txt. In that record (commit 44388e0) every row of the 24 runs is met except the pending peaking row. The design review record is doc/design_review.rst, the datasheet doc/datasheet.md, and each design failure has a note in doc/failures/.

### 2.1 Drawn core

The translinear core (compressor, both integrators, expander with the feedback element and the load, bias lines, C1 and C2) is drawn by layout/shelt_core.tcl from the kit's device generators and checked by `signoff run signoff/shelt_core.toml`: zero DRC errors in the kit's KLayout deck, an LVS match of the core and of its element and load cells, extraction with wiring capacitance, the core's gain at 1 uA on the extracted netlist, and a planted layout fault (the compressor element's collector and base straps swapped), which LVS catches. The core measures 683.2 x 267.8 um (182,951 um2, loosely packed) with 6.3 pF of extracted wiring capacitance in its netlist (6,264 fF at commit 6e33867); the picture is doc/shelt_core_layout.png. signoff/shelt.toml lists the core with its layout, so every whole-circuit bench simulates the extracted core. Its operating points are taken by Newton's method, gmin and source stepping, and where all fail by a settled 100 us transient from zero with the supply on (doc/failures/dc_operating_point.md).

## 3 Use

The project needs `signoff`, the sign-off command of this workplace, besides ngspice, Icarus Verilog, Yosys, Magic, KLayout, OpenVAF, OpenROAD with the stock OpenROAD flow (FLOW_HOME, /opt/orfs/flow by default), Tcl and the IHP SG13G2 kit under PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending.

Main job, the whole circuit at the typical corner with its sequencer, printing its figures:

    make whole

Tests, as CI runs them (build, own tests, then `signoff run` on every configuration in signoff/):

    .ci/run

Other targets: `make layout` (the drawn core into build/layout), `make model` (the Verilog-A model into build/model), `make flow` (the sequencer through the OpenROAD flow, with its slack and violations), `make sequencer` (the RTL bench), `make te` (the element's VEB at three corners), `make wakeup` (wake-up at 200 nA and 50 uA at every corner, recorded in runs/wakeup.txt), `make crossed` (each block's shortest bench at six crossed corners, recorded in runs/crossed.txt), `make crossings` (the whole circuit's dc, ac, whole and loop benches at six crossings of supply and temperature, recorded in runs/crossings.txt), `make thd` (the model's distortion against frequency and depth, recorded in runs/model_thd.txt), `make plots` (the datasheet's plots from a sign-off run folder).

## 4 Files

| Folder    | Contents                                                           |
|-----------|--------------------------------------------------------------------|
| cells/    | one SPICE subcircuit for each block, and the top cell shelt.spice  |
| rtl/      | the wake-up sequencer in SystemVerilog                             |
| benches/  | ngspice decks of the sign-off rows and of the blocks               |
| model/    | the Verilog-A model                                                |
| flow/     | the sequencer's OpenROAD flow script, settings and netlist writer  |
| scripts/  | Tcl measurements, command benches, the model fit and the plots     |
| tests/    | tests of the measurements, the sequencer bench and their cases     |
| signoff/  | the sign-off configuration, the locked limits and the pending list |
| layout/   | Magic Tcl scripts of the core, its elements and its load           |
| runs/     | records of the long make targets, failures too                     |
| doc/      | datasheet, model, design review, failure notes and plots           |
