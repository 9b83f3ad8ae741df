# Contact cuts moved by 5 nm in the drawn core

## Failure

The first GDS of the core (layout/shelt_core.tcl) failed the kit's KLayout deck with 958 errors of V1.c and V1.c1 (Metal1 enclosure of Via1 under 0.01 um), all in the gate contacts of the log elements, although the element cell alone (layout/shelt_te.tcl) passed. In the core's GDS each Via1 cut of the element's devices lay 5 nm lower than in the element's own GDS. Setting the internal grid in the core alone then moved the cuts of the integrator element instead (196 errors).

## Cause

Reading a KLayout PCell's GDS into Magic (the rppd of the log element) refines Magic's internal grid fivefold ("units rescaled by factor of 5"). Magic places contact cuts on its internal grid, so a device cell written after that read has its cuts centred to the nanometre, and one written or re-read by a Magic run on the coarse grid has them snapped to 10 nm. The log element's script read the rppd and the integrator element's did not, so the two element cells and the core were written on different grids.

## Fix

layout/te_common.tcl sets `scalegrid 1 5` at the start of every layout script, so that every cell is drawn and written on the fine grid. The core, both elements and the load then pass the deck with no error (signoff run signoff/shelt_core.toml --only drc).
