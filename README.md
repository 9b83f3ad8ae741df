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

RESULTS_TABLE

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
