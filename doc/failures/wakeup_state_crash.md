# Filter states crashed during wake-up

## Failure

In the first whole-circuit runs at the typical corner the output jumped to about 235 uA (OUT near VDD) as soon as the bias was enabled, and stayed there past the precharge; READY rose with the output more than ten times its final value.

## Cause

Three faults added up.

1. The bias block's start-up kick pulled the shared PMOS gate line to ground, so every output mirror delivered about 25 IU for a few hundred nanoseconds. The core's follower sinks then pulled the expander gates down, and through the five compensation capacitors they dragged the expander input B3 to -0.4 V.
2. B3 is driven only by a 4.5 uA follower while it carries about 1.9 pF of compensation capacitance to gates that the sinks pull down. Any release of those gates from VDD that is faster than the follower cut it off and crashed B3.
3. The core's PB line carries about 30 pF of gates and was charged by IU alone, so it took several microseconds to settle, and the precharge replica's own bias lines only started with PRE. The replica therefore set the capacitor nodes too low.

## Fix

The bias outputs take their cascode gate from a line held at VDD while the start-up node is high, so the kick never leaves the bias block (peak output 1.8 IU instead of 25 IU). A new sequencer output, PARK_N, holds V1, V2, both level-shift outputs and their drains at VDD until the precharge, so the expander stays off and X carries the input alone while the bias settles. The PB line is driven with 4 IU. The precharge replica is biased from the start of the parking, so it is settled when PRE closes its switches.
