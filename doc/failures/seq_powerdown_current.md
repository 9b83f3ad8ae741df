# Sequencer power-down current

## Symptom

The gate-level sequencer draws 1.46 uA from VDD at the fast corner (ff, 1.32 V, 85 C) with PD high and the 10 MHz clock running, against the 0.5 uA that the power-down budget allows the gated sequencer. At the typical corner it draws 0.54 uA. Both figures come from the schematic (kit transistor netlists of the cells and estimated wire loads).

## Cause

The clock gate stops the clock to the state register and the counter as intended, but the two synchroniser flip-flops and the clock gate itself still switch their internal clock nodes every cycle. The supply currents of the parts at the fast corner are given in the table below.

| Part                                      | Current  |
|-------------------------------------------|----------|
| each synchroniser flip-flop, clocked      | 0.38 uA  |
| clock gate sg13g2_lgcp_1, clocked         | 0.31 uA  |
| leakage of the other 47 cells             | 0.33 uA  |

The leakage of the whole sequencer with the clock stopped is 0.39 uA, so the budget cannot be met while any kit flip-flop or the clock gate is clocked in power-down.

## Fix

Not adopted, because the plan places the synchroniser on the free-running clock. Two variants were synthesised and simulated at the fast corner, each with a kit gate in front of the synchroniser and of the clock gate. Their results are given in the table below.

| Variant                          | Power-down current | Wake-up time |
|----------------------------------|--------------------|--------------|
| as built                         | 1.46 uA            | 3.63 us      |
| sg13g2_and2_1 of CLK and PD low  | 0.39 uA            | 3.63 us      |
| sg13g2_or2_1 of CLK and PD       | 0.38 uA            | 3.63 us      |

The OR gate is preferred. It holds the synchroniser clock high in power-down, so a release of PD while CLK is high gives no early edge and the SYNC state keeps its two cycles. The AND gate gives an early edge in that case, which shortens SYNC by up to half a cycle. With the OR gate, asserting PD while CLK is low gives one clock edge to flip-flops whose reset arrives first through a single inverter, and the testbench's check on the gated clock must then allow that edge.

With the sequencer as built, the whole IP draws 3.27 uA in power-down at the fast corner with the clock running (power bench, synthesised sequencer as transistors, schematic), within the 5 uA of the specification, so neither variant is adopted yet.

## Adopted with the routed sequencer

The OR gate was adopted when the sequencer went through the OpenROAD flow (doc/sequencer.md, section 6): sg13g2_or2_1 holds the synchroniser's clock high while PD is high, PD reaches it through a second kit inverter, and the flow builds no clock tree on the two small clock nets. On the routed netlist with its wiring capacitance the sequencer alone draws 0.48 uA at ff, 1.32 V and 85 C (seq_gates), and the power-down row of the whole IP at fast fell from 3.55 to 2.57 uA (power bench).
