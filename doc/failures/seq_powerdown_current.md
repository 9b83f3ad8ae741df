# Sequencer power-down current

## Symptom

The gate-level sequencer draws 1.46 uA from VDD at the fast corner (ff, 1.32 V, 85 C) with PD high and the 10 MHz clock running, against the 0.5 uA that the power-down budget allows the gated sequencer. At the typical corner it draws 0.52 uA. Both figures come from the schematic (kit transistor netlists of the cells and estimated wire loads).

## Cause

The clock gate stops the clock to the state register and the counter as intended, but the two synchroniser flip-flops and the clock gate itself still switch their internal clock nodes every cycle. The supply currents of the parts at the fast corner are given in the table below.

| Part                                      | Current  |
|-------------------------------------------|----------|
| each synchroniser flip-flop, clocked      | 0.38 uA  |
| clock gate sg13g2_lgcp_1, clocked         | 0.31 uA  |
| leakage of the other 47 cells             | 0.33 uA  |

The leakage of the whole sequencer with the clock stopped is 0.39 uA, so the budget cannot be met while any kit flip-flop or the clock gate is clocked in power-down.

## Fix

Not adopted yet. The synchroniser clock can be taken through a kit AND gate enabled by PD low, with the clock gate of the state register fed from that gated clock. In power-down the clock then reaches only one input of the AND gate. Releasing PD while the clock is high then gives the first synchroniser stage an early edge, which is the same hazard as releasing PD next to a clock edge and is absorbed by the second stage.
