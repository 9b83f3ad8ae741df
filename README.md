# SHELT

SHELT is a log-domain current-sense front end for power telemetry on IHP SG13G2 sg13_lv devices at 1.2 V. It takes a load-current replica of 200 nA to 50 uA from its SENSE pin, holds that pin at 0.4 V, filters the current with a second-order 1 MHz Butterworth low-pass in the log domain, and returns twice the filtered current into an on-chip 5 kohm rppd load at OUT. Every exponential device is a wide-dynamic-range translinear element (doc/translinear_element.md). A power-down pin and a wake-up sequencer clocked at 10 MHz bring the front end up from power-down and raise READY when OUT is valid.

## 1 Block diagram

The signal path, the bias and the control are shown below.

```
SENSE --[conveyor]--X--[compressor]--[integrator 1]--V1--[integrator 2]--V2--[expander]--OUT
 0.4 V   CG + servo      log TE, diode   TE + C1 + IU  <--feedback TE--  TE + C2 + IU   4 log TE, RL 5 kohm
            |                 |                 |                            |
         [bias: beta multiplier, PTAT IU, start-up, VSET]      [precharge: replica of the rest state -> C1, C2]
PD, CLK -> [sequencer] -> bias_en, pre, ready
```

| Pin   | Direction | Function                                                  |
|-------|-----------|-----------------------------------------------------------|
| VDD   | supply    | 1.08 to 1.32 V, ramped only while PD is high              |
| VSS   | ground    |                                                           |
| SENSE | input     | replica current out of the pin, 200 nA to 50 uA, at 0.4 V |
| OUT   | output    | 2 x IIN into 5 kohm, 2 mV to 0.5 V                        |
| PD    | input     | power-down, asserted high                                 |
| CLK   | input     | 10 MHz sequencer clock                                    |
| READY | output    | asserted when OUT is valid                                |

## 2 Results

The table below gives each row of the specification as measured by `signoff run signoff/shelt.toml` in CI (ngspice 45, IHP SG13G2 models). Every figure comes from the schematic, with estimated wire loads; nothing is drawn or extracted yet. The dc row takes the worst of 16 fixed-seed mismatch samples at each corner. Rows marked open are listed in signoff/pending with their reason.

| Row | Limit | tt | slow | fast | State |
|-----|-------|----|------|------|-------|
| DC transfer error, worst of 16 samples | 15 % | 23 % (nominal 8.8 %) | 9135 % (median 10.5 %, nominal 6.5 %) | 22 % (nominal 9.8 %) | open |
| Sense node error | 25 mV | 3.5 mV | 8.2 mV | 7.8 mV | met |
| Lowest cutoff, 1 to 30 uA | 0.7 MHz | 0.948 MHz | 0.736 MHz | 1.223 MHz | met |
| Highest cutoff, 1 to 30 uA | 1.3 MHz | 1.067 MHz | 0.823 MHz | 1.362 MHz | open |
| Cutoff shift, 1 to 30 uA | 15 % | 12.6 % | 11.8 % | 11.4 % | met |
| Input-referred noise, 1 kHz to 1 MHz at 1 uA | 3 nA | 3.56 nA | 4.63 nA | 2.73 nA | open |
| Gain error at 100 kHz, whole circuit | 15 % | 9.3 % | 2.0 % | 14.7 % | met |
| Power-down to READY | 5 us | 3.65 us | 3.65 us | 3.65 us | met |
| Output error at READY | 2 % | 83 % | 861 % | 19 % | open |
| Supply current at 10 uA | 450 uA | 188 uA | | | met |
| Power-down current, clock running | 5 uA | (0.82 uA) | | 3.27 uA | met |
| Lowest phase margin of every loop | 45 deg | 53.5 deg | 59.2 deg | 27.6 deg | open |
| Bias start-up to 2 % | 1.5 us | 1.02 us | 1.29 us | 0.88 us | met |
| Sequencer bench failures, unknown outputs | 0, 0 | 0, 0 | | | met |
| Model cutoff against transistors | 10 % | | | | open, model not built |
| Sequencer flow slack and violations | 0 | | | | open, flow not built |

The typical-corner whole-circuit row (function_typical) is met at 9.3 %. The wake-up at 200 nA and 50 uA is recorded by `make wakeup` in runs/wakeup.txt (schematic): READY comes 3.65 us after PD falls at every corner and current, and the output at READY is 76 / 37736 / 75 % from final at 200 nA and 70 / 102 / 16 % at 50 uA (tt / slow / fast), for the reason given in doc/failures/wakeup_settle.md. The translinear element's VEB at the three corners is in doc/translinear_element.md, and the design review record is doc/design_review.rst. Area is not reported yet, because nothing is drawn.

## 3 Use

The project needs `signoff`, the sign-off command of this workplace, besides ngspice, Icarus Verilog, Yosys, Tcl and the IHP SG13G2 kit under PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending.

Main job, the whole circuit at the typical corner with its sequencer, printing its figures:

    make whole

Tests, as CI runs them (build, own tests, then `signoff run` on every configuration in signoff/):

    .ci/run

Other targets: `make sequencer` (the RTL bench), `make te` (the element's VEB at three corners), `make wakeup` (wake-up at 200 nA and 50 uA at every corner, recorded in runs/wakeup.txt).

## 4 Files

| Folder    | Contents                                                           |
|-----------|--------------------------------------------------------------------|
| cells/    | one SPICE subcircuit for each block, and the top cell shelt.spice  |
| rtl/      | the wake-up sequencer in SystemVerilog                             |
| benches/  | ngspice decks of the sign-off rows and of the blocks               |
| scripts/  | Tcl measurements run after the decks, and the netlist converter    |
| tests/    | tests of the measurements, the sequencer bench and their cases     |
| signoff/  | the sign-off configuration, the locked limits and the pending list |
| doc/      | the element and level plan, the design review, failure notes       |
