# Operating points that depended on a nodeset

## Failure

At the slow corner 3 of 16 mismatch samples of the dc bench reported the state in which the feedback current exceeds the input (91 %, 219 % and 9135 %), and the benches reached the working state only with a .nodeset on X, V1, V2, B2 and B3. A later 16-sample run gave one such sample (99.7 % at 30 uA, SENSE 155 mV off).

## Cause

The sample was rerun by hand. Its operating point at 30 uA failed in Newton's method, gmin stepping and source stepping, and ngspice fell back to a transient operating point that ended on a point that is no solution. A transient of 20 us from that point reached the working state (X 0.680 V, SENSE 0.409 V). The state with the compressor starved is not stable: with X at VDD the first integrator's input element turns off, its state charges up at IU / C, and the expander and feedback elements turn off behind it.

## Fix

- The dc bench sweeps ISRC in 100 nA steps from 100 nA to 50 uA, so each point starts from its neighbour's solution, and reads the eight currents from the sweep. It carries no nodeset. All 16 samples at the slow corner landed in the working state, and the bench's CPU time fell from about 11 to about 1.5 minutes a corner.
- The latch bench (benches/latch.sp) starts the whole circuit from the starved state, with X at VDD, both states 0.6 V below VDD and the expander input 0.7 V below VDD (so the feedback element is hard on), and reads the output 15 us later at 200 nA, 1 uA and 50 uA. The project row latch_recovery holds it within the 15 % of the DC transfer limit at every corner. At slow and 1 uA the output reaches its final value about 3.5 us after the start.
- The core bench (core_dc) still takes single operating points. With the drawn core's extracted netlist they failed at the slow corner in the same way, so its gain there must be read with care; the extracted core's gain from a sweep agrees with the schematic's within 0.1 %.

## Second failure: the extracted core at the slow corner

With the extracted core listed in signoff/shelt.toml, the dc bench's first points at the slow corner came out with SENSE up to 86 mV off its set point (200 to 300 nA), the ac bench gave cutoffs of 0.11 to 0.49 MHz and the noise bench 9.2 nA. The operating points were read by hand at 1 uA: NB sat 26 mV below its own diode NBD and PB 17 mV above PBD, although nothing draws DC current through their filter resistors, and the conveyor's node Z sat at 1.06 V where only a transistor at zero current ties it to VDD.

### Cause

Newton's method and source stepping failed on the extracted netlist (about 700 single-finger devices and 700 coupling capacitors), and ngspice fell back to its transient operating point, which by default runs 10 us. That left the bias-line filters (400 kohm into about 20 pF) and the conveyor's servo capacitor still moving, so the point was no DC solution. The bias block's zero-current state played no part: it is no longer a solution at DC (cells/shelt_bias.spice, standing start-up).

### Fix

The dc, ac, noise and loop benches set `optran 1 1 1 100n 100u 0`: Newton's method, gmin stepping and source stepping, and where all fail a transient of 100 us from zero with the supply on, as a power-up reaches it. Gmin stepping had been switched off while the bias block still had its zero-current solution, into which it led; with that solution gone it converges at the slow corner where source stepping does not, and it avoids the transient, which failed with too small a timestep near the VSET network's PNP in the loop bench. The core nodesets of the ac, noise and loop benches were removed. At the slow corner and 1 uA the extracted core's NB then equals NBD within 0.03 mV, and SENSE, NB and PB agree with the schematic core's within 0.1 mV. The transient's step is 100 ns: with 200 ns it failed with too small a timestep on one mismatch sample at the slow corner. A state off the working one would still show in the dc bench's sense_node row.

## Run time

The sign-off of shelt.toml took about 157 CPU minutes on the extracted core, against the 120 that CI may spend with the rest of its work. Most of it went into operating points: every ac analysis solves its own, and on the extracted core that takes Newton's method, then gmin stepping, at every corner, and at slow and 50 uA the 100 us transient too (30 to 50 s each). The loop bench ran 36 of them a corner.

The loop bench now solves each input's operating point once, without seeds, writes its node voltages (ngspice's wrnodev), and runs the twelve ac analyses of that input in a second deck with those voltages as nodesets. Each seeded operating point then converges in a few Newton steps, and an ac run takes about 0.5 s in place of 6 to 40 s. The seeded point is compared with the unseeded one at ten nodes (X, SENSE, CGG, VSET, IB_CORE, V1, V2, B2, B3, OUT) and the bench fails if any differs by more than 0.1 mV, so the seeds cannot choose another state. With `signoff sim` on the extracted core the bench took 65, 117 and 69 CPU s at tt, slow and fast, and gave the same margins as the unseeded bench (58.733, 57.586 and 58.909 degrees).

The dc bench's sweep went from 500 points in 100 nA steps to 18 currents whose neighbours differ by at most 5 / 3, each still started from its neighbour's solution; its run is then mostly the first operating point. With `signoff sim` and 16 samples on the extracted core every sample at slow and fast stayed in the working state, and the rows came out as before (worst 11.77 % at slow, 9.73 % at fast; 13.5 and 8.4 CPU s a run). Tried and dropped for the operating points, in hand runs of the loop deck at slow: KLU (at 200 nA it needed the transient fallback, where the default solver did not), a Newton limit of 1000 iterations (slower), skipping the first Newton run (no faster), spice3 gmin stepping in 200 steps (it failed at 50 uA and fell back to the transient as before) and source stepping in 200 steps (the transient fallback then failed with too small a timestep).
