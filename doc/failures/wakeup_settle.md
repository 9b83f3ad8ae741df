# Output far from final at READY

## Failure

After the parking fix the whole-circuit run at the typical corner reaches READY 3.65 us after PD falls, but the output at READY is 18 to 80 % away from its final value, against the 2 % allowed. It settles within about 3 us after READY.

## Cause

Until the precharge, the level shifts' drains (CS) are held at VDD together with their outputs. When the parking ends, CS must fall about 0.7 V on the IU of its sink into the 1.2 pF that compensates the active diode, which takes 0.5 to 0.6 us, most of the precharge. The filter then starts from a state that the precharge did not set. Releasing CS at a lower level (left free, or held on the NB line) was tried: the follower then pulls the expander input B3 down faster than its 4.5 uA bias can hold it, the feedback current exceeds the input, the compressor cuts off, and the filter recovers only at IU / C, which is slower still.

## Fix

Not fixed yet. The state in which the feedback current exceeds the input is a property of the class-A log-domain loop. A clamp that keeps the feedback element's current below the compressor's input during wake-up, or a precharge of CS to a replica of its working level, is the next step. The row is open in signoff/pending with its best figure.
