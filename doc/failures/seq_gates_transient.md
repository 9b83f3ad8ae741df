# Gate-level sequencer transient

## Symptom

The transistor-level run of the synthesised sequencer reported READY 4.13 us after PD fell instead of 3.63 us. The cycle counter went from 11 to 8 and later held 10 for two cycles, so BIAS lasted five cycles too long. After the integration was fixed, the run that integrates the supply charge stopped at 1.38 us with "timestep too small" on node clk.

## Cause

The first run used ngspice's default trapezoidal integration and reltol with time steps of up to 5 ns. The flip-flops' internal nodes were then resolved wrongly at some clock edges, so this was a fault of the simulation, not of the netlist. The second failure came from the clock input, which was driven through 100 ohm into only the cell pins and 3 fF of wire, a node with a time constant of a few picoseconds.

## Fix

The deck runs only through the project's configuration, which sets Gear integration with reltol = 1e-4. With those settings the counter steps correctly at the 5 ns step and the wake-up time agrees with the d_cosim view. The bench now places 50 fF of pin and wire capacitance on CLK and PD. The deck prints ready_us, so a miscounting run shows as a wrong wake-up time and is not taken for a valid current measurement.
