# SHELT log-domain current-sense front end

## 1 Description

SHELT is a current-sense front end for power telemetry, built on IHP SG13G2 sg13_lv devices at 1.2 V. It takes a load-current replica of 200 nA to 50 uA out of its SENSE pin, holds that pin at 0.4 V and filters the current with a second-order 1 MHz Butterworth low-pass. Twice the filtered current is returned into an on-chip 4.4 kohm rppd load, so OUT is a voltage of 1.8 mV to 0.44 V.

The filter works in the log domain. A compressor turns the input current into a voltage proportional to its logarithm, two integrator sections charge cap_cmim capacitors with exponential currents, and an expander turns the state back into a current. Every exponential device is a translinear element, a PMOS output device driven from its base through an NMOS follower. In the elements that span the whole input range the follower is also fed with a mirrored copy of the element's own current, which predistorts the gate so that the exponential law holds from weak into strong inversion. A beta multiplier sets a PTAT unit current, so the cutoff tracks 1/RC rather than the thermal voltage. A power-down pin and a wake-up sequencer clocked at 10 MHz bring the front end up from power-down and assert READY when OUT is valid.

The block diagram below shows the signal path, the bias and the control.

```
SENSE --[conveyor]--X--[compressor]--[integrator 1]--V1--[integrator 2]--V2--[expander]--OUT
 0.4 V   CG + servo      log TE, diode   TE + C1 + IU  <--feedback TE--  TE + C2 + IU   4 log TE, RL 4.4 kohm
            |                 |                 |                            |
         [bias: beta multiplier, PTAT IU, start-up, VSET]      [precharge: replica of the rest state -> C1, C2]
PD, CLK -> [sequencer] -> bias_en, pre, ready
```

The translinear core (compressor, both integrators, expander with its feedback element and load, bias lines, C1 and C2) is drawn from the kit's device generators. The conveyor, the bias block and the precharge replica are schematics, and the sequencer is SystemVerilog, placed and routed on the kit's standard cells by the stock OpenROAD flow. A Verilog-A model of the whole front end, fitted at each corner, is described in section 9.

## 2 Pins

The pins of the IP are listed in the table below.

| Pin   | Direction | Function                                                  |
|-------|-----------|-----------------------------------------------------------|
| VDD   | supply    | 1.08 to 1.32 V, ramped only while PD is high              |
| VSS   | ground    |                                                           |
| SENSE | input     | replica current out of the pin, 200 nA to 50 uA, at 0.4 V |
| OUT   | output    | 2 x IIN into 4.4 kohm, valid while READY is high          |
| PD    | input     | power-down, asserted high, asynchronous                   |
| CLK   | input     | 10 MHz sequencer clock, may run in power-down             |
| READY | output    | asserted when OUT is valid                                |

In power-down the load is opened, so OUT is not driven and its level carries no information until READY is asserted.

## 3 Operating conditions

The IP is specified over the conditions in the table below.

| Parameter       | Min  | Typ | Max  | Unit |
|-----------------|------|-----|------|------|
| Supply VDD      | 1.08 | 1.2 | 1.32 | V    |
| Temperature     | 0    | 27  | 85   | C    |
| Input current   | 0.2  |     | 50   | uA   |
| Clock frequency |      | 10  |      | MHz  |

Every figure in this datasheet was simulated in ngspice with the IHP SG13G2 models at the three corners below. The testbenches drive SENSE from a current source with 10 Mohm and 2 pF to VSS and load OUT with 1 pF, and the transfer is judged against the current that the source delivers at 0.4 V.

| Corner | Process | VDD    | Temperature | Resistors, capacitors, bipolar |
|--------|---------|--------|-------------|--------------------------------|
| tt     | tt      | 1.2 V  | 27 C        | typical                        |
| slow   | ss      | 1.08 V | 0 C         | wcs                            |
| fast   | ff      | 1.32 V | 85 C        | bcs                            |

## 4 Electrical characteristics

The figures come from run R1 in the table below, which is that of the SHELT README, section 2 (Results). The same run made the plots of section 8.

| Run | Command                                                   | Commit  | Use                                  |
|-----|-----------------------------------------------------------|---------|--------------------------------------|
| R1  | `signoff run signoff/shelt.toml` in `.ci/run`, clean clone | 6e33867 | every row and every plot            |

The view column says what was simulated. "Extracted" is the whole circuit with the drawn core extracted with its wiring capacitance and the other blocks as schematics with estimated wire loads. "Schematic" is the bias block alone, "RTL" is the sequencer's Icarus testbench, "routed" the sequencer's netlist from the OpenROAD flow with its extracted wiring capacitance, and "model" the Verilog-A model fitted at each corner. Typical figures are taken at tt, and minimum and maximum over the three corners. Only the DC transfer row also includes the mismatch samples. Where a row is itself a worst over input currents, mismatch samples or loops, R1 recorded only that worst, so the typical column gives the worst at tt and the maximum the worst over the corners. The table below gives the characteristics.

| Parameter                    | Condition                                                 | Min   | Typ            | Max   | Unit         | Limit      | View      | Run    | State   |
|------------------------------|-----------------------------------------------------------|-------|----------------|-------|--------------|------------|-----------|--------|---------|
| DC transfer error            | 200 nA to 50 uA, worst of nominal and 16 mismatch samples |       | 9.7            | 10.3  | % of reading | 15 max     | extracted | R1     | met     |
| Sense node error             | 200 nA to 50 uA, from 0.4 V, nominal worst at tt, slow and fast; mismatch moves it several times further and is not included |       | 2.1            | 5.0   | mV           | 25 max     | extracted | R1     | met     |
| Cutoff frequency, -3 dB      | 1 to 30 uA                                                | 0.749 | 0.913 to 0.975 | 1.226 | MHz          | 0.7 to 1.3 | extracted | R1     | met     |
| Cutoff shift                 | 1 to 30 uA, (highest - lowest) / lowest                   |       | 6.8            | 6.8   | %            | 15 max     | extracted | R1     | met     |
| Cutoff at slow, 1.08 V, 85 C | 1 to 30 uA, the crossing where X is lowest                | 0.738 |                | 0.783 | MHz          | 0.7 to 1.3 | extracted | R1     | met     |
| Cutoff shift at slow, 1.08 V, 85 C | 1 to 30 uA                                       |       |                | 6.1   | %            | 15 max     | extracted | R1     | met     |
| Peaking of the response      | 200 nA to 30 uA, against the gain at 10 kHz               |       | 1.62           | 1.95  | dB           | 0.5 max    | extracted | R1     | not met |
| Input-referred noise         | 1 kHz to 1 MHz at 1 uA, .noise estimate in READY          | 2.65  | 3.34           | 4.03  | nA rms       | 3 max      | extracted | R1     | not met |
| Gain error at 100 kHz        | 10 uA with 50 % modulation, after READY                   |       | 0.67           | 3.4   | %            | 15 max     | extracted | R1     | met     |
| Power-down to READY          | 10 uA                                                     |       | 4.85           | 4.85  | us           | 5 max      | extracted | R1     | met     |
| Output error at READY        | 10 uA, against the final output                           |       | 0.25           | 0.54  | %            | 2 max      | extracted | R1     | met     |
| Output error at READY        | 200 nA, against the final output, at tt, slow and fast only |       | 0.88           | 3.81  | %            | 2 max      | extracted | R1     | not met |
| Output error at READY        | 50 uA, against the final output                           |       | 0.27           | 0.67  | %            | 2 max      | extracted | R1     | met     |
| Output after a starved start | 15 us after start, worst of 200 nA, 1 uA and 50 uA        |       | 2.3            | 4.8   | %            | 15 max     | extracted | R1     | met     |
| Supply current               | 10 uA, tt only                                            |       | 246            |       | uA           | 450 max    | extracted, routed | R1 | met |
| Power-down current           | fast corner only, clock running, input current excluded   |       |                | 3.54  | uA           | 5 max      | extracted, routed | R1 | met |
| Phase margin                 | lowest of every loop, 200 nA and 50 uA                    | 56.7  | 58.8           |       | deg          | 45 min     | extracted | R1     | met     |
| Bias start-up                | enable to reference current within 2 % of final           |       | 1.14           | 1.27  | us           | 1.5 max    | schematic | R1     | met     |
| Sequencer testbench          | failed checks and unknown outputs after reset, Icarus     |       | 0, 0           |       |              | 0, 0       | RTL       | R1     | met     |
| Sequencer setup slack        | flow's slow and fast corners, 5 % derate, 10 MHz          | 78.78 | 79.52          |       | ns           | 0 min      | routed    | R1     | met     |
| Sequencer hold slack         | flow's slow and fast corners, 5 % derate                  | 0.080 | 0.175          |       | ns           | 0 min      | routed    | R1     | met     |
| Sequencer routing violations | the flow's own checks                                     |       | 0              |       |              | 0 max      | routed    | R1     | met     |
| Model cutoff error           | model against the transistors, 1 uA                       | 0.7   | 3.0            | 6.5   | %            | 10 max     | model     | R1     | met     |
| Model THD                    | 100 kHz, 10 uA with 50 % modulation, the model's own figure, below the transistors' distortion, so not the chip's THD | -75.5 | -68.2          | -62.9 | dBc          | -40 max, goal | model  | R1     | met     |

The sequencer's setup and hold rows give the flow's slow corner as min or typ and its fast corner beside it, from one run of the flow. The peaking, the output errors at READY at 200 nA and 50 uA, the starved start and the two rows at slow, 1.08 V and 85 C are the project's own rows. The others are rows of the specification.

## 5 Rows not met

The rows in the table below are not met. Each stands in the project's pending list with its reason, and where three figures are given they are those of tt, slow and fast.

| Row                                | Figure                    | Limit  | Reason                                                                                                                    |
|------------------------------------|---------------------------|--------|---------------------------------------------------------------------------------------------------------------------------|
| Input-referred noise               | 3.34 / 4.03 / 2.65 nA     | 3 nA   | after five recorded attempts the rest is spread over the elements, so filtering more bias lines cannot reach 3 nA at slow |
| Input-referred noise, stretch goal | 3.34 / 4.03 / 2.65 nA     | 1.5 nA | as above, printed only                                                                                                    |
| Peaking of the response            | 1.62 / 1.47 / 1.95 dB     | 0.5 dB | mostly the level shifts' 4 MHz bandwidth, about 0.4 dB from the conveyor's common gate                                    |
| Output error at READY, 200 nA      | 0.88 / 3.81 / 1.30 %      | 2 %    | READY falls on a ring that the level shifts' late release from their parking starts in the precharge. At the slow process, 1.32 V and 0 C the output is still far from its final value when READY rises and settles about 3 us later, so the row fails there by far more than at slow |

The worst peaking is at 200 nA. The sequencer's share of the power-down current, a budget of the design of 0.5 uA, is 0.001 to 0.48 uA at the six crossed corners of runs/crossed.txt (`make crossed`, routed netlist), and the power-down current of the whole IP meets its limit.

## 6 Area

The drawn core measures 683.2 x 267.8 um (182,951 um2), as reported by `signoff run signoff/shelt_core.toml`, which also checks its DRC and LVS. Its devices take about 26,180 um2 of drawn device area (MOS gate W x L, rppd W x L, cap_cmim W x L) in its schematic, so the core is drawn at 6.99 times its device area.

The blocks that are not drawn are estimated in the table below. The conveyor, the bias block and the precharge replica are given their schematic device area, with the bias block's pnpMPA by its collector area, times the core's factor of 6.99. The sequencer is the block that the OpenROAD flow places and routes (`make flow`): 71 cells and 1,065 um2 of cell area in a die of 9,137 um2 at 31 % core utilisation.

| Block             | Device or cell area | Area        | Source                   |
|-------------------|---------------------|-------------|--------------------------|
| Core              | 26,180 um2          | 182,951 um2 | drawn                    |
| Bias              | 3,250 um2           | 22,700 um2  | estimated                |
| Precharge replica | 2,330 um2           | 16,300 um2  | estimated                |
| Conveyor          | 1,370 um2           | 9,600 um2   | estimated                |
| Sequencer         | 1,065 um2           | 9,137 um2   | routed                   |
| IP                |                     | 241,000 um2 | drawn core, routed sequencer and estimates |

The whole IP is therefore about 0.24 mm2, before the wiring between blocks and any pads. The core is loosely packed, so the estimate is high for a block drawn more densely.

## 7 Wake-up sequence

The sequencer counts rising edges of CLK after PD falls. Two flip-flops synchronise the release of PD, and the sequencer then enables the bias, precharges C1 and C2 from the replica of their rest state and lets the filter settle before READY is asserted. The phases are given in the table below.

| Phase     | Clock edges after PD falls | Cycles | bias_en | pre | park | READY |
|-----------|----------------------------|--------|---------|-----|------|-------|
| SYNC      | 1 to 2                     | 2      | 0       | 0   | 1    | 0     |
| BIAS      | 3 to 24                    | 22     | 1       | 0   | 1    | 0     |
| PRECHARGE | 25 to 42                   | 18     | 1       | 1   | 0    | 0     |
| SETTLE    | 43 to 48                   | 6      | 1       | 0   | 0    | 0     |
| READY     | 49 on                      |        | 1       | 0   | 0    | 1     |

READY is asserted on the 49th rising clock edge after PD falls, 4.8 to 4.9 us after the fall with the 10 MHz clock, depending on the clock's phase. The bias phase ends about 2.4 us after the fall. While park is high the integrator states are held at VDD, so the start of the bias block cannot leave the filter in a wrong state. Asserting PD returns the sequencer to power-down at once, with bias_en, pre and READY low and the filter parked. VDD must be ramped while PD is high, and CLK may run in power-down.

## 8 Typical characteristics

Figure 1 gives the closed-loop response at 1 uA input at each corner, from the ac bench of run R1 on the extracted core. The gain is taken against its value at 10 kHz, and the legend gives the -3 dB frequency of each curve. The peaking of section 5 shows as the rise below the cutoff.

![Closed-loop response at 1 uA input](shelt_ac.png)

Figure 2 gives the DC transfer error against the input current at each corner, from the dc bench of run R1 on the extracted core. The solid curves are the worst of the nominal run and the 16 mismatch samples at each current, and the dashed curves the nominal run alone.

![DC transfer error against input current](shelt_dc.png)

Figure 3 gives the input-referred noise density at 1 uA input at each corner, from the noise bench of run R1 on the extracted core. The legend gives each corner's noise integrated from 1 kHz to 1 MHz. The density rises above 300 kHz because the filter's gain falls there, and it also rises toward 1 kHz.

![Input-referred noise density at 1 uA input](shelt_noise.png)

Figure 4 gives the wake-up at 10 uA input, from the whole bench of run R1 on the extracted core with the sequencer in d_cosim. VDD ramps up in the first microsecond with PD high, PD falls at 3 us and a 100 kHz tone of 5 uA is added to the input at 14 us. The trace is V(OUT) divided by the load resistance, so before READY, while the load is open or the filter is settling, it is not an output current. The dashed lines mark PD falling and READY.

![Wake-up at 10 uA input](shelt_wakeup.png)

The plots are made by `make plots` from the folder of a finished sign-off run (RUN, build/signoff/shelt by default). The noise density is written by the noise bench since commit 07272cf, so a run from that commit on holds every input.

## 9 Behavioural model

A Verilog-A model of the whole front end, model/shelt.va, is compiled by OpenVAF into build/model/shelt.osdi (`make model`). It follows the log-domain signal path: the compressor's log law with a series term for its bend at the top of the range, the two lossy integrators, whose cutoff is set by IU, C and the integrator element's slope, the feedback, the expander with a DC gain error, and white and flicker input noise. It does not model the wake-up sequence, the clock or the supply current, and READY simply follows PD. doc/model.md gives its equations, its parameters with their sources and an instance.

The model bench of signoff/shelt.toml fits the parameters at each corner from block runs of that corner and compares the model's cutoff with a run of the whole path on transistors. The figures of run R1 are given in the table below; the cutoffs and the distortion are those of the model at 1 uA and at 10 uA with 50 % modulation.

| Figure                               | tt     | slow   | fast   | Limit          |
|--------------------------------------|--------|--------|--------|----------------|
| Model cutoff, MHz                    | 0.946  | 0.788  | 1.146  | 0.7 to 1.3     |
| Cutoff against the transistors, %    | 3.0    | 0.7    | 6.5    | 10 max         |
| DC gain error, %                     | 1.2    | 0.7    | 4.9    | 15 max         |
| THD at 100 kHz, dBc                  | -68.2  | -62.9  | -75.5  | -40 max, goal  |

The model's input noise (3.16, 3.56 and 2.51 nA at tt, slow and fast, at commit 1ad336d) is fitted below the cutoff and lies under the transistors' figure of section 4, because it leaves out the noise above the cutoff. The distortion figures above and the record of distortion against frequency and depth that `make thd` writes in runs/model_thd.txt are the model's own. The transistors distort markedly more at the same 100 kHz, 10 uA and 50 % condition, though still well inside the -40 dBc goal, so these figures are not the chip's THD and the records are not a figure of the chip.

