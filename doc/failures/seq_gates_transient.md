# Gate-level sequencer transient

## Symptom

The transistor-level run of the synthesised sequencer reported READY 4.13 us after PD fell instead of 3.63 us. The cycle counter went from 11 to 8 and later held 10 for two cycles, so BIAS lasted five cycles too long. After the integration was fixed, the run that integrates the supply charge stopped at 1.38 us with "timestep too small" on node clk.

## Cause

The first run used ngspice's default trapezoidal integration and reltol with time steps of up to 5 ns. The flip-flops' internal nodes were then resolved wrongly at some clock edges, so this was a fault of the simulation, not of the netlist. The second failure came from the clock input, which was driven through 100 ohm into only the cell pins and 3 fF of wire, a node with a time constant of a few picoseconds.

## Fix

The deck runs only through the project's configuration, which sets Gear integration with reltol = 1e-4. With those settings the counter steps correctly at the 5 ns step and the wake-up time agrees with the d_cosim view. The bench now places 50 fF of pin and wire capacitance on CLK and PD. The deck prints ready_us, so a miscounting run shows as a wrong wake-up time and is not taken for a valid current measurement.

## Second failure: the routed netlist

With the routed netlist the power and seq_gates transients stopped again with too small a timestep on rising clock edges, at node clk or pd, after a few hundred edges. A deck of one kit gate and three flip-flops on the same clock drive failed after 250 to 960 edges, and one with the flip-flops straight on the clock after 247, so the earlier passes of the synthesised netlist were luck. The clock node driven through 100 ohm into 50 fF has a time constant of 5 ps. Both benches now drive CLK through 1 kohm, about the output resistance of a kit buffer, and 1,000 and 2,000 edges then ran clean in the small deck. PD reaches the clock-holding gate through its own inverter, so that the pin drives the reset inverter alone.
