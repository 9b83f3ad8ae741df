# SHELT wake-up sequencer

## 1 Design

The sequencer releases the analog blocks one after another when PD falls, counting cycles of the 10 MHz clock. The release of PD passes through two flip-flops, which form the SYNC state. A state register and a 5-bit cycle counter then step through BIAS, PRECHARGE and SETTLE into READY. PD resets every flip-flop asynchronously, so asserting it returns the sequencer to OFF at once with every output low.

The synchroniser is clocked through the kit cell sg13g2_or2_1, which holds its clock high while PD is high, and the state register and the counter are clocked from that clock through the kit clock gate sg13g2_lgcp_1. The clock gate's enable is high when the synchroniser has released or the state is not OFF, so in OFF with PD low only the two synchroniser flip-flops and the clock gate see the clock, and in power-down no register, clock gate or clock net switches (section 6). The RTL instantiates the kit cells, and Icarus compiles them from the kit's own Verilog models.

The ports are listed in the table below.

| Port    | Direction | Function                                          |
|---------|-----------|---------------------------------------------------|
| clk     | input     | 10 MHz clock, may run in power-down               |
| pd      | input     | power-down, asserted high, asynchronous           |
| bias_en | output    | enables the bias block                            |
| pre     | output    | drives C1 and C2 to the replica levels            |
| ready   | output    | OUT is valid                                      |
| park    | output    | holds the filter states at VDD until the precharge |

## 2 States

The states, their codes and their outputs are given in the table below. The codes follow a Gray sequence, so each output decode sees one bit change at a time. An unused code drives every output low but park and goes to OFF on the next clock edge. Because the synchroniser has already released, the sequence then restarts at BIAS.

| State     | Code | Cycles | bias_en | pre | ready | park |
|-----------|------|--------|---------|-----|-------|------|
| OFF       | 000  |        | 0       | 0   | 0     | 1    |
| SYNC      | 000  | 2      | 0       | 0   | 0     | 1    |
| BIAS      | 001  | 22     | 1       | 0   | 0     | 1    |
| PRECHARGE | 011  | 18     | 1       | 1   | 0     | 0    |
| SETTLE    | 010  | 6      | 1       | 0   | 0     | 0    |
| READY     | 110  |        | 1       | 0   | 1     | 0    |
| unused    | 100, 101, 111 | 1 | 0     | 0   | 0     | 1    |

READY rises on the 49th rising clock edge after PD falls, 4.8 us to 4.9 us after the fall, within the 5 us allowed. The bias phase is 22 cycles long, because at the slow corner the bias block takes about 1.3 us to start and the core's NB and PB lines about 0.8 us more to reach their levels. The level-shift lines NS and NC are then still up to 20 mV low, and they settle within the first 0.75 us of the precharge, while the level shifts are still leaving their parking. The precharge is 18 cycles long, because the level shifts leave their parking only once the replica has pulled the states down, and their drains then fall on one unit of IU, which takes up to 1 us at the slow corner on the extracted core. The loop must then settle while the replica still holds C1 and C2. The expander and the feedback element turn on within the precharge, so the replica follows X at its operating level and sets the operating state, as the failure note "Output far from final at READY" describes.

## 3 Views

The sequencer has three views, built by the targets in the table below. Both SPICE views define the subcircuit `shelt_sequencer VDD VSS CLK PD BIAS_EN PRE PRE_N READY PARK_N`, with the kit output cells sg13g2_buf_2 on BIAS_EN and PRE, sg13g2_inv_1 on PRE_N and PARK_N, and sg13g2_buf_4 on READY, so a bench can include either.

| View   | File                                   | Target          |
|--------|----------------------------------------|-----------------|
| RTL    | rtl/shelt_sequencer.sv                 | make sequencer  |
| d_cosim | cells/shelt_sequencer_cosim.spice     | make seq-vvp    |
| routed | build/seq/shelt_sequencer_routed.spice | make seq-routed |

In the d_cosim view the RTL runs in Icarus (simulation="ivlng"). The model names its compiled RTL as `$ROOT/build/seq/shelt_sequencer.vvp`. The sign-off tool replaces $ROOT with the project's root, stops with an error if the file is missing, and links the file into each run folder. A relative path fails, because the run folders are elsewhere, and the view does not run in a plain ngspice session. The bridge settings are given in the table below.

| Bridge     | Setting                          | Reason                                                           |
|------------|----------------------------------|------------------------------------------------------------------|
| adc_bridge | in_low = in_high = 0.6 V         | one threshold at half the 1.2 V supply, so no edge passes through an unknown level, which Icarus would count as a second clock edge |
| adc_bridge | rise and fall delay 50 ps        | about the input delay of a kit cell                              |
| d_cosim    | delay 200 ps                     | about the clock-to-output delay of a kit flip-flop               |
| dac_bridge | out_high = vdd, out_undef = vdd/2 | the output cells see a full swing at every corner, and an unknown output shows as a mid-rail level |
| dac_bridge | rise and fall time 100 ps        | the edge of a kit gate into a light load, so the output cells draw their real crossover current |

The routed view is the block that the stock OpenROAD flow places and routes (section 5). OpenROAD's write_cdl writes its netlist of kit cells, with the kit's CDL netlists of the cells as masters, so each cell's pins are in the order of the kit's SPICE netlist. flow/routed_netlist.tcl adds the total capacitance of each net from the flow's own extraction (6_final.spef) as a cparasitic to VSS inside the block, and the subcircuit shelt_sequencer, which passes its ports to the block shelt_sequencer_cells in the order of the block's own header. SPICE names are not case-sensitive, so the script stops if an inner net differs from a port only in case, and the RTL's inner nets to the output cells carry the prefix seq_.

## 4 Verification

The Icarus testbench compares the outputs at every falling clock edge with a reference that counts the clock edges seen with PD low. It runs 600 PD pulses of random length from a fixed seed, including pulses and releases shorter than the synchroniser, PD asserted in every state and runs into READY. It also checks that the outputs are low 1 ns after PD rises, that READY rises 4.8 us to 4.9 us after PD falls, and that neither the synchroniser's clock nor the gated clock rises while PD is high, but for the one edge that PD gives both when it rises while CLK is low. Each unused code is then deposited on the state register. A bench that misses part of its plan stops with an error and prints no figure.

The reset test starts with every register unknown while PD rises from unknown to high at time zero, as it does while the supply ramps, and counts unknown outputs after two cycles. The kit flip-flops take their reset as a level, but no clock reaches the registers in power-down, so the RTL takes the reset on that edge of PD.

`make sequencer` also runs the bench against a reference whose BIAS phase is one cycle short, and fails unless the checker reports failures. The sign-off configuration plants one logic fault (tests/cases/sequencer_short_precharge.patch, a precharge phase of 17 cycles) in a copy of the RTL, and the row of the bench's failures must then fail.

## 5 Flow

The sequencer is placed and routed by the stock OpenROAD flow (ORFS) on the kit's platform ihp-sg13g2. `make flow` runs it through flow/run_flow.tcl into build/flow, on one thread, when the RTL or a file of the flow has changed, and prints its figures. The flow times two corners with the platform's Liberty files: slow (1.08 V, 125 C) and fast (1.32 V, -40 C), both with a derate of 5 % on cells and nets, early and late. The design's settings are given in the table below.

| Setting                 | Value                          | Reason                                                        |
|-------------------------|--------------------------------|---------------------------------------------------------------|
| top                     | shelt_sequencer_cells          | the sequencer with its output cells                           |
| clock                   | 100 ns on CLK                  | 10 MHz                                                        |
| PD                      | false path                     | asynchronous, released through the two synchroniser stages    |
| outputs                 | 20 ns after the clock's mean arrival, 50 fF | every output path is timed, though the analog blocks take the outputs without a clock |
| input drivers           | sg13g2_buf_4                   |                                                               |
| SYNTH_ARGS              | -nofsm                         | the state codes and the unused codes' way back to OFF are kept |
| CORNERS                 | slow fast                      | the flow repairs both corners                                 |
| HOLD_SLACK_MARGIN       | 0.05 ns                        |                                                               |
| core utilisation        | 30 %                           |                                                               |
| tracks                  | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid         |
| global routing layer adjustment | 0.3                    |                                                               |
| output cells            | dont_touch, ports not buffered | the RTL's own cells stay on the outputs                       |
| clock tree              | none on the synchroniser's clock and the gated clock | 3 and 8 sinks at 10 MHz need no tree, and its buffers would leak in power-down |
| timing repair after the tree | SDC read again, then repair and power recovery | port budgets count from the built clocks, and ABC's upsized cells are sized down |
| fill cells              | sg13g2_fill_1, sg13g2_fill_2   | decap cells leak through their gates                          |

The flow's own RECOVER_POWER step stops with STA-0103 in a session with two corners, because its report_power names no corner, so the power recovery is called from the hook after the clock tree. flow/corner_slack.tcl, a hook after the final report, writes the worst setup and hold slack of each corner after extraction to 6_corner_slack.rpt. flow/flow_figures.tcl reads that report and the flow's metrics, and counts as violations the DRC markers left by the detailed router, the nets that break the antenna rule and the slew, capacitance and fanout violations at the finish. A missing report, a missing metric or a line it cannot read stops it with an error.

The figures of the flow, from `make flow` at commit 9fc3e1f with OpenROAD 26Q2 and Yosys 0.69, are given in the table below. The flow takes 85 to 101 CPU seconds on one thread.

| Figure                  | Value     |
|-------------------------|-----------|
| setup_slack_slow_ns     | 78.777    |
| setup_slack_fast_ns     | 79.520    |
| hold_slack_slow_ns      | 0.175     |
| hold_slack_fast_ns      | 0.080     |
| violations              | 0         |
| cells, fill cells aside | 71        |
| core utilisation        | 31 %      |

The setup slack is set by the 20 ns output budget. The worst hold path runs from the synchroniser's second stage to the state register, whose clock comes later through the clock gate.

## 6 Power-down

In power-down PD holds every register in reset and holds the synchroniser's clock high through sg13g2_or2_1, so that with the 10 MHz clock running only the input of that gate switches. The clock gate sg13g2_lgcp_1 is clocked from the held clock, and its latch keeps its last enable, so the gated clock stays at a constant level too. A release of PD while CLK is high gives no early edge, because the held clock is already high, so the SYNC state keeps its two cycles. PD rising while CLK is low gives the synchroniser's clock and the gated clock one rising edge, which reaches registers that the same PD is resetting.

The gate takes PD through a second kit inverter after the reset inverter, so that the PD pin drives the reset inverter alone. With the pin on the gate's input, the power bench's transient stopped on rising clock edges with "timestep too small" at node pd.

No clock tree is built, because a clock buffer that switched in power-down would cost about as much as the leakage margin, and the two clock nets have 3 and 8 sinks. What remains in power-down is leakage. The sequencer's share was taken at ff, 1.32 V and 85 C with PD high and the clock running, by a hand-run ngspice deck that integrates the supply charge from 0.3 us to 0.9 us, for the netlists in the table below. The last row is the committed design, whose figure the bench seq_gates repeats (section 7).

| Sequencer                                                           | Power-down current |
|---------------------------------------------------------------------|--------------------|
| synthesised by Yosys, synchroniser on the free-running clock        | 1.50 uA            |
| the same, clock stopped (leakage)                                   | 0.43 uA            |
| routed, clock held, clock tree of six sg13g2_buf_2, ABC's area script | 0.57 uA          |
| routed, clock held, no clock tree, ABC's cells sized down            | 0.48 uA           |

## 7 Results

The results below come from the RTL, from the d_cosim view (bench seq_cosim), and from the routed netlist of kit cells with its extracted wiring capacitance. The routed view is simulated by the bench seq_gates (`signoff sim signoff/shelt.toml seq_gates`) with a 10 MHz clock of 1 ns edges through 1 kohm, PD falling at 1 us and 50 fF on each output. The supply current with PD high is taken over six cycles before PD falls, and in READY over ten cycles.

| Figure                        | View    | Typical | Fast    |
|-------------------------------|---------|---------|---------|
| failures                      | RTL     | 0       |         |
| unknown_outputs               | RTL     | 0       |         |
| ready_us, PD falling to READY | d_cosim | 4.826   | 4.826   |
| ready_us, PD falling to READY | routed  | 4.827   | 4.826   |
| idd_off_ua, PD high           | routed  | 0.010   | 0.482   |
| idd_on_ua, READY              | routed  | 3.48    | 4.78    |

The power bench (`signoff sim signoff/shelt.toml power`, whole circuit with the extracted core and the other blocks as schematics) gives the figures in the table below. The column of the Yosys netlist is the run before the synchroniser's clock was held.

| Figure                            | Corner | Yosys netlist | Routed netlist |
|-----------------------------------|--------|---------------|----------------|
| ipd_ua, power-down, clock running | fast   | 3.556         | 2.573          |
| idd_ua, 10 uA input               | tt     |               | 224.18         |

At the fast corner a run on the routed netlist first stopped with "timestep too small" at node clk, on a rising clock edge, while the deck drove the clock through 100 ohm into 50 fF. The power bench now drives it through 1 kohm, as seq_gates does, and `signoff sim signoff/shelt.toml power` at commit c450186 ran to its end at both corners: ipd_ua = 2.573 at fast and idd_ua = 224.15 at tt.
