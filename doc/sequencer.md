# SHELT wake-up sequencer

## 1 Design

The sequencer releases the analog blocks one after another when PD falls, counting cycles of the 10 MHz clock. The release of PD passes through two flip-flops, which form the SYNC state. A state register and a 5-bit cycle counter then step through BIAS, PRECHARGE and SETTLE into READY. PD resets every flip-flop asynchronously, so asserting it returns the sequencer to OFF at once with every output low.

The state register and the counter are clocked through the kit clock gate sg13g2_lgcp_1. Its enable is high when the synchroniser has released or the state is not OFF, so in OFF only the two synchroniser flip-flops and the clock gate see the clock. The RTL instantiates the kit cell, and Icarus compiles it from the kit's own Verilog model.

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

| View       | File                                   | Target           |
|------------|----------------------------------------|------------------|
| RTL        | rtl/shelt_sequencer.sv                 | make sequencer   |
| d_cosim    | cells/shelt_sequencer_cosim.spice      | make seq-vvp     |
| gate level | build/seq/shelt_sequencer_gates.spice  | make seq-gates   |

In the d_cosim view the RTL runs in Icarus (simulation="ivlng"). The model names its compiled RTL as `$ROOT/build/seq/shelt_sequencer.vvp`. The sign-off tool replaces $ROOT with the project's root, stops with an error if the file is missing, and links the file into each run folder. A relative path fails, because the run folders are elsewhere, and the view does not run in a plain ngspice session. The bridge settings are given in the table below.

| Bridge     | Setting                          | Reason                                                           |
|------------|----------------------------------|------------------------------------------------------------------|
| adc_bridge | in_low = in_high = 0.6 V         | one threshold at half the 1.2 V supply, so no edge passes through an unknown level, which Icarus would count as a second clock edge |
| adc_bridge | rise and fall delay 50 ps        | about the input delay of a kit cell                              |
| d_cosim    | delay 200 ps                     | about the clock-to-output delay of a kit flip-flop               |
| dac_bridge | out_high = vdd, out_undef = vdd/2 | the output cells see a full swing at every corner, and an unknown output shows as a mid-rail level |
| dac_bridge | rise and fall time 100 ps        | the edge of a kit gate into a light load, so the output cells draw their real crossover current |

The gate-level view is synthesised by Yosys onto the kit cells at the typical Liberty corner, with FSM extraction off so that the codes above are kept. scripts/blif_to_spice.tcl turns the mapped BLIF into the subcircuit, with each cell's pins in the order of the kit's SPICE netlist and 1 fF of wire load for each cell pin on a net.

## 4 Verification

The Icarus testbench compares the outputs at every falling clock edge with a reference that counts the clock edges seen with PD low. It runs 600 PD pulses of random length from a fixed seed, including pulses and releases shorter than the synchroniser, PD asserted in every state and runs into READY. It also checks that the outputs are low 1 ns after PD rises, that READY rises 4.8 us to 4.9 us after PD falls, and that the gated clock does not run while PD is high. The reset test starts with every register unknown and PD high, and counts unknown outputs after two cycles. Each unused code is then deposited on the state register. A bench that misses part of its plan stops with an error and prints no figure.

`make sequencer` also runs the bench against a reference whose BIAS phase is one cycle short, and fails unless the checker reports failures.

## 5 Results

The results below come from the schematic. The ready_us rows were taken with the earlier sequence of 8 precharge and 10 settle cycles and have not been repeated. The whole-circuit bench gives 4.85 us with the present sequence. The gate-level view is simulated as the kit's transistor netlists of the cells with estimated wire loads, with a 10 MHz clock of 1 ns edges through 100 ohm, PD falling at 1 us and 50 fF on each output. The supply current with PD high is taken over six cycles before PD falls, and in READY over ten cycles.

| Figure                        | View       | Typical | Fast    |
|-------------------------------|------------|---------|---------|
| failures                      | RTL        | 0       |         |
| unknown_outputs               | RTL        | 0       |         |
| ready_us, PD falling to READY | d_cosim    | 4.43    | 4.43    |
| ready_us, PD falling to READY | gate level | 4.43    | 4.43    |
| idd_off_ua, PD high           | gate level | 0.54    | 1.46    |
| idd_on_ua, READY              | gate level | 2.22    | 3.63    |

The power-down current at the fast corner is above the 0.5 uA that the budget allows the sequencer. The synchroniser and the clock gate are clocked in power-down, and a kit gate in front of them would bring the figure to the leakage of 0.39 uA.
