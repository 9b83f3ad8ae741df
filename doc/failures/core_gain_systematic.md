# Systematic DC gain error of the core

## Failure

With ideal bias the core's DC gain ran from 1.92 at 200 nA to 1.75 at 50 uA at the typical corner, and from 2.15 to 1.52 at the slow corner, against 2.00. The whole-circuit dc bench showed up to 13 % error at tt without mismatch.

## Cause

Each integrator's loss is the difference of a PMOS charge source (2 IU) and the NMOS sink of its level shift (IU). A few percent of error in their ratio moves the level shift by VT' ln(ratio) and the gain by the same few percent, twice. The PB copy of IU was made by an NMOS at 0.75 V of drain voltage against a reference diode at 0.35 V, and its drain-induced barrier lowering made PB about 5 % high. At the slow corner the level shift's drain CS fell to 0.11 V at 50 uA, below the saturation of its sink. The log elements add a second, opposite error: the compressor runs with VSD = VEB while the expander elements run with 0.7 V or more, so the expander's output conductance gives it more current at the same VEB.

## Fix

The PB copy is cascoded on a second reference diode, so it sees the reference's own drain voltage. The level-shift follower is four times wider, which lifts CS by about 0.08 V at the slow corner. The core's gain now runs 2.33 to 2.11 at tt, 2.27 to 2.00 at slow and 2.17 to 2.13 at fast (ideal bias, schematic, core_dc bench). The remaining error, up to about 15 % at 200 nA, is the expander's output conductance against the compressor's and the residual DIBL of the level-shift sinks. It needs cascoded or drain-matched log elements and is open in signoff/pending.
