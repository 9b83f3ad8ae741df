==========================
SHELT design review record
==========================

1 Findings on the plan
======================

The plan was reviewed before design work by reviewers who had no part in it,
each working concrete failing cases through it. The table below keeps each
finding with its severity, the fix taken and the bench or run that covers it.
"Run" means the covering bench exists and was run on the schematic at tt,
slow and fast; the figures and any row still unmet are in signoff/pending
and the README. "Not yet run" means it exists only as a plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering bench or run
     - Status
   * - DR1
     - The published element stacks two VSG in one direction, about 1 V at
       200 nA and 1.2 V at 50 uA at the slow corner, so VLOG would fall
       below VSS.
     - blocks
     - Element rebuilt with an NMOS follower in the isolated p-well whose
       shift opposes the output VSG, gain one; a 6 IU x 22 kohm level
       shift keeps the compressor diode saturated. VEB is 0.19 to 0.45 V
       over the range and corners.
     - te bench at tt, slow and fast; dc bench level margins
     - run
   * - DR2
     - The sense-node pole falls to 1.7 MHz at 1 uA and 85 C, which shifts
       the cutoff by 22 % between 1 and 30 uA at the fast corner.
     - blocks
     - Servo biased from a replica copy of the input current plus a floor,
       with a proportional-plus-integral output; input pole 3.6 to 4.5 MHz
       at 1 uA over the corners.
     - conveyor_ac and ac benches at three corners; loop bench at 0, 200 nA
       and 50 uA
     - run
   * - DR3
     - The worst of 16 mismatch samples at a 5 % sigma exceeds the 15 %
       transfer budget, more so at 0 C.
     - threatens
     - Matched devices drawn as separate instances or equal fingers, long
       bias devices, level-shift resistor 2 um wide; the mismatch budget is
       checked by the 16-sample dc runs.
     - dc bench, 16 samples at three corners
     - run
   * - DR4
     - Ten clocked flip-flops and a clock buffer draw about 2 uA at 10 MHz
       in power-down at the fast corner, which with 3 uA of leakage exceeds
       5 uA.
     - threatens
     - The kit clock gate sg13g2_lgcp_1 stops the clock to all but the
       synchroniser in OFF.
     - power bench at the fast corner with the clock running, on the
       synthesised sequencer as transistors
     - run
   * - DR5
     - Followers at 1 uA double the compressor and expander noise lines.
     - threatens
     - Log-kind followers run at 4 IU (6 uA at tt).
     - noise bench at three corners
     - run
   * - DR6
     - With the common-gate gate forced to VDD in power-down, a slow servo
       leaves the output 1.9 % low at ready at the fast corner.
     - threatens
     - A keep-alive of 0.17 to 0.38 uA parks the common gate so SENSE stays
       within 60 mV of 0.4 V in power-down. The filter states are parked at
       VDD until the precharge. The output is still far from final at READY
       (wakeup_settle open in signoff/pending).
     - whole bench at three corners; conveyor_pd bench; wake-up at 200 nA
       and 50 uA as a recorded make target
     - run
   * - DR7
     - A diode-connected element's crossing moves 250 times over the range,
       so one compensation cannot serve both ends.
     - threatens
     - Every element carries the compensation capacitor from B to its output
       gate; the level-shift active diodes carry a dominant-pole capacitor.
     - loop bench at 0, 200 nA and 50 uA; ac bench
     - run
   * - DR8
     - A weak-inversion common gate sized for 200 nA needs 1.02 V on its
       gate at 50 uA at the slow corner, above the servo's reach.
     - threatens
     - Common gate of 30 fingers of 2u/0.5u needs 0.83 V at 50 uA at slow.
     - dc bench at slow (sense_err_mv, cgg_v printed)
     - run
   * - DR9
     - IU sources leave saturation at the fast corner and 200 nA when the
       states sit 0.13 V below VDD.
     - minor
     - Two element kinds about 0.25 V apart in VEB; states sit 0.19 V or
       more below VDD.
     - dc bench margins at fast
     - run
   * - DR10
     - At ISRC = 0 and 85 C a fixed 0.19 MHz servo leaves 38 degrees.
     - minor
     - Servo bias follows the input current plus a floor.
     - loop bench at ISRC = 0
     - run
   * - DR11
     - A supply ramp with PD low can leave the state register in READY or in
       an unused code.
     - minor
     - PD must be high while VDD ramps; unused codes return to OFF; the
       reset test fails on any unknown output.
     - sequencer bench (unknown_outputs)
     - run
   * - DR12
     - The planned CI load is 60 CPU minutes before the planted faults.
     - minor
     - Faults aimed at the short benches; CI time recorded.
     - CI wall time
     - run

2 Cases from the second review
==============================

The cases below were found later by reading the plan and the
specification. Each that held for the plan is kept here.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Case
     - Failing case
     - Fix or state
     - Covering bench or run
   * - 1
     - No planned run judges the extracted core, so a layout that adds 1 pF
       to each integrator node could pass every schematic row.
     - Built: the drawn core has its own configuration of kind analog with
       DRC, LVS, extraction, a row on the core and a layout fault, and every
       bench that includes the core simulates its extracted netlist.
     - signoff run signoff/shelt_core.toml; dc, ac, noise, whole
   * - 2
     - At 200 nA the sense node and X may not settle before the precharge
       samples VLOG, so READY could rise with the output about 15 % low.
     - Still open and listed: after the bias lines were fixed, the wake-up
       at 10 uA and 50 uA settles within 1 % at tt and fast, while at
       200 nA it misses at every corner, so the case holds. The runs at
       200 nA and 50 uA are project rows (wakeup_settle_200n and
       wakeup_settle_50u).
     - wakeup_200n and wakeup_50u benches
   * - 3
     - A sequencer in d_cosim draws no supply current, so the power bench
       would leave out its clock and leakage current.
     - Fixed: the power bench simulates the synthesised sequencer netlist of
       kit cells as transistors on the measured VDD.
     - power bench

3 Review of the first cut
=========================

The first cut was reviewed as it stood on main, with the whole bench rerun
at tt and more nodes saved, and the CI sign-off run read row by row. The
table below keeps each case with its severity, the fix and the run that
covers it. "Run" means the covering run exists and was made on the
extracted core at tt, slow and fast; the figures are in the README's table
and the rows still unmet in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 18 7

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering bench or run
     - Status
   * - FC1
     - The core's bias lines are not settled when the precharge reads X (PB
       1.12 V against 0.77 V at the end of the bias phase at tt), so the
       states are precharged wrong and the output is 3.8 uA against
       22.2 uA at READY.
     - blocks
     - Lines made from several units of IU (NB 2, PB 8, NS and NC 2), the
       replica's PBP from 4 and kept biased; the line filters are shorted
       in the bias phase and the precharge (doc/failures/wakeup_settle.md).
       The whole bench prints each line's settling time after PD falls;
       NS and NC settle within the precharge, up to 0.5 us after the
       22-cycle bias phase ends, and the output error at READY is met at
       10 uA and 50 uA at every corner.
     - whole bench (NAME_settle_us); wakeup_200n and wakeup_50u
     - run; wakeup_settle_200n open at slow
   * - FC2
     - The nominal DC error uses the whole budget before mismatch (15 % at
       tt, 16 % at fast).
     - blocks
     - Cascoded level-shift sinks whose reference diode is taken from the
       cascode's drain, so they stay saturated down to 0.18 V at slow;
       expander output cascode; charge units 1.7 % wide. The devices that
       set the gain's spread (the elements' followers and sinks) were
       enlarged from a table of mismatch contributors
       (doc/gain_mismatch_contributors.md,
       doc/failures/core_gain_systematic.md).
     - dc bench, nominal and 16 samples at each corner; core_dc
     - run
   * - FC3
     - Two states at DC: samples settle where the feedback current exceeds
       the input, and the benches reach the working state only by nodeset.
     - blocks
     - The starved state is not stable; the bad samples were operating
       points that ngspice did not solve. The dc bench sweeps the input
       with no nodeset, and the latch bench starts the whole circuit from
       the starved state (doc/failures/dc_operating_point.md).
     - latch bench and its row latch_recovery; dc bench
     - run
   * - FC4
     - Stability at fast and 200 nA: filter feedback 27.6 degrees,
       compressor diode 44.4 degrees.
     - threatens
     - Met now at every corner; the closed-loop response at 200 nA is
       printed by the ac bench (peak_200n_db) beside the margin
       (doc/failures/filter_peaking.md).
     - loop bench; ac bench at 200 nA
     - run
   * - FC5
     - The cutoff spread over the corners leaves no margin for the drawn
       core's wiring capacitance.
     - threatens
     - The shift between 1 and 30 uA fell from 11 to 13 % to under 10 %
       at every corner with the accurate level shifts and the sinks kept
       saturated at slow. The spread of the cutoff over the corners
       follows the rppd and MIM corners (fc tracks 1/RC) and stays in the
       window on the extracted core.
     - ac bench on the extracted core
     - run
   * - FC6
     - Input noise 3.56 / 4.63 / 2.73 nA against 3 nA.
     - threatens
     - NB and PB low-passed near 60 to 80 kHz by rppd resistors; the
       table of the ten largest contributors is in
       doc/noise_contributors.md (doc/failures/noise_bias_lines.md).
     - noise bench on the extracted core
     - run; noise open
   * - FC7
     - Two measurement libraries, each with its own wrdata reader and phase
       margin.
     - style
     - One library in scripts/ (one reader, one phase-margin procedure),
       the posts in scripts/, tests named test_*.tcl with one tally.
     - tests/test_*.tcl in CI
     - run
   * - FC8
     - The pole pair peaks by 1.45 dB at 1 uA and 2.58 dB at fast, where a
       Butterworth pair has none.
     - threatens
     - The ac bench prints the peaking and the attenuation at twice the
       cutoff at every input; the project row ac_peaking holds 0.5 dB.
       A split with ideal parts at tt puts most of it on the level shifts'
       4 MHz bandwidth and about 0.4 dB at 200 nA on the conveyor's
       common-gate overlap from X to CGG. Three attempts are recorded
       (C1:C2 ratios, the common gate's width); the common gate is now
       20 um wide, and the peaking stays above 0.5 dB
       (doc/failures/filter_peaking.md).
     - ac bench
     - run; ac_peaking open
   * - CC
     - The blocks had not been run at the crossings of supply, temperature
       and process.
     - threatens
     - make crossed runs each block's shortest bench at six crossings and
       records runs/crossed.txt. Misses found there and mended: VSET
       outside 0.385 to 0.415 V at the temperature extremes (case CR1
       below), the core's OUT above 0.5 V at 50 uA at four crossings (load
       lowered to 4.4 kohm). Still open: the sequencer's power-down
       current above 0.5 uA at four crossings.
     - make crossed (runs/crossed.txt)
     - run
   * - DC1
     - The core was not drawn, so no row judged its wiring.
     - blocks
     - layout/shelt_core.tcl draws the core from the kit's generators;
       signoff/shelt_core.toml checks DRC, LVS, extraction, the core's gain
       and a layout fault, and signoff/shelt.toml simulates the extracted
       core in every bench that includes it.
     - signoff run signoff/shelt_core.toml; every bench of shelt.toml
     - run


4 Changes after the first review
================================

The changes below alter a block of the plan or the way the benches reach
their operating point, so each was checked against the failing case that
it answers and against the cases that it could open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 18 7

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering bench or run
     - Status
   * - CR1
     - VSET (the conveyor's set point, 0.4 V) moved from 0.356 to 0.456 V
       over the crossed corners, because the NMOS VGS that made its falling
       term follows the threshold by 80 to 95 mV between ss and ff at any
       inversion level.
     - threatens
     - VSET is a divided bandgap: a substrate PNP (pnpMPA, 2 x 10 um
       emitter) fed by one unit of IU gives the falling term, and IU through
       RA gives the rising one. It costs one unit of IU (1.5 uA at tt) and
       slows the start-up by 0.1 us at slow
       (doc/failures/bias_vset_temperature.md). Cases checked: the PNP at
       0.2 uA when cold (VSET 0.397 V at slow), power-down (the PNP's unit
       is off with G at VDD), start-up (startup row at every corner).
     - bias_dc and startup at every corner; make crossed
     - run
   * - CR2
     - The bias block's zero-current state was a DC solution: its start-up
       acted only on the edge of BIAS_EN, so operating points reached the
       working state by a nodeset or by ngspice's fallback.
     - blocks
     - A standing pull-up (four 0.5 um by 50 um PMOS in series, about
       85 nA) holds the start-up node up whenever the core current is
       missing; the core current's copy holds it within a few mV of VSS
       in operation. The cascode-bias stack runs at IU/2 so that the
       output cascodes follow within the start-up time at slow. No bench
       sets a nodeset on the bias block.
     - bias_dc (no nodeset), startup and loop_bias at every corner
     - run
   * - CR3
     - With the extracted core, operating points at the slow corner failed
       in Newton's method and source stepping, and ngspice's 10 us
       transient fallback left the bias-line filters and the conveyor's
       servo moving (SENSE 86 mV off at 200 nA, cutoffs of 0.11 to
       0.49 MHz).
     - blocks
     - The dc, ac, noise and loop benches take the operating point by
       Newton's method, gmin stepping and source stepping, then a 100 us
       transient from zero with the supply on
       (doc/failures/dc_operating_point.md). The loop bench finds each
       input's operating point so once, and seeds its twelve ac runs with
       the solved node voltages; the seeded point must lie within 0.1 mV
       of the unseeded one at every node it compares, or the bench fails.
     - dc (sense_node row), ac, noise and loop on the extracted core
     - run
   * - CR4
     - At slow the level shifts were still parked through most of an
       8-cycle precharge, so the replica set the states before the
       feedback element turned on.
     - threatens
     - The bias phase runs 22 cycles, the precharge 18 and the settle
       phase 6; READY rises 4.85 us after PD falls
       (doc/failures/wakeup_settle.md).
     - whole, wakeup_200n and wakeup_50u on the extracted core
     - run
   * - CR5
     - At 200 nA the supply ramp lifts the conveyor's CGG through its servo
       capacitor, whose plate Z is held at VDD in power-down, so SENSE was
       still up to 0.2 V high when PD fell and the servo then drew charge
       out of X during the precharge (54 % at READY, fast).
     - threatens
     - A 0.39 pF MIM capacitor from VDD into a diode, copied out of CGG,
       takes the ramp's charge only while the supply moves; the keep-alive
       stays one unit, so the power-down current is not raised, and its
       switches sit on the CGG side so that PD falling does not pull CGG
       down (doc/failures/wakeup_settle.md).
     - wakeup_200n at every corner; power bench (powerdown at fast)
     - run
   * - CR6
     - At 200 nA and slow the level shifts still leave their parking 0.5 to
       0.9 us into the 18-cycle precharge, because their CS nodes, parked
       at VDD, follow the precharged states down on the sink current alone.
       Their release starts a ring of the loop that the precharge closes,
       and READY falls on it (2.01 % at READY against 2 %). The NB line is
       also caught low when its filter reopens.
     - threatens
     - None kept. Five phase splits moved the figure between 1.24 and
       12.7 %, so a split that passes at one corner is a chosen point, and
       half-width dummy switches on the NB and PB bypass made it 2.65 %
       (doc/failures/wakeup_settle.md, fifth round). A fix needs level
       shifts whose CS nodes park near their operating level and a
       cancelled bypass charge, both in the drawn core.
     - wakeup_200n at every corner
     - open
   * - CR7
     - At ss, 1.08 V and 85 C, X fell to 0.57 V at 30 uA and the integrator
       sinks left saturation (cutoff 0.654 MHz, shift 18.6 %).
     - blocks
     - Level shift at 4 IU, NB at half density, wider followers
       (doc/failures/cutoff_slow_hot.md).
     - cutoff rows at slow, 85 C
     - run

5 Model, sequencer flow and planted faults
==========================================

The cases below came with the behavioural model, the routed sequencer and
the planted faults. Each is kept with the run that covers it; "run" means
the covering run exists at tt, slow and fast, or once where the check has
no corner.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 18 7

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering bench or run
     - Status
   * - MV1
     - A model fitted at each corner from block runs carries a slip of the
       circuit into the model, so the comparison of model against
       transistors (model_cutoff) cannot see it.
     - threatens
     - The model's cutoff comes from IU, C and the element slope of the
       block runs, never from the transistor response, and the model has
       rows of its own against the specification's window and gain limit
       (model_fc_window, model_dc_gain).
     - model bench; fault bias_rb_short (RB drawn 19.8 um in place of
       29.8 um, cutoff 1.59 MHz at fast)
     - run
   * - MV2
     - The whole-path reference run of the model bench took up to 55 s an
       operating point at slow and could end on a transient point that is
       no DC solution.
     - threatens
     - Its operating point is seeded from the bias, core and conveyor runs,
       and a run whose output is more than 20 % from the core's gain is
       rejected (doc/model.md).
     - model bench at every corner
     - run
   * - FL1
     - In power-down the synchroniser's flip-flops and the clock gate saw
       the 10 MHz clock, and the sequencer drew 0.53 to 1.50 uA at four
       crossed corners against its 0.5 uA budget.
     - threatens
     - The synchroniser's clock is held high through a kit OR gate while
       PD is high, no clock tree is built on the two small clock nets, and
       the flow's upsized cells are sized down (doc/sequencer.md, section
       6). The power-down row at fast fell from 3.55 to 2.57 uA.
     - power bench at fast on the routed netlist; make crossed, 0.001 to
       0.48 uA at the six crossings
     - run
   * - FL2
     - The stock flow repairs one corner, and the gated clock reaches the
       state register later than the synchroniser's data.
     - threatens
     - CORNERS = slow fast with a 5 % derate and a hold margin of 0.05 ns;
       the worst hold path (synchroniser to state register) keeps 0.080 ns
       at the fast corner.
     - flow bench (setup 78.78 / 79.52 ns, hold 0.175 / 0.080 ns, no
       violation)
     - run
   * - FL3
     - On the routed netlist the power and seq_gates transients stopped
       with too small a timestep at clock edges when the PD pin drove the
       clock-holding gate and the reset inverter together.
     - threatens
     - A second kit inverter takes PD to the gate, so that the pin drives
       the reset inverter alone, and both benches drive CLK through 1 kohm,
       about a kit buffer's output resistance, in place of 100 ohm
       (doc/failures/seq_gates_transient.md).
     - power bench at tt and fast; seq_gates at the six crossed corners
     - run
   * - PF1
     - Planted fault: the start-up kick device XMSU drawn 20 um long in
       place of 2 um.
     - test
     - Caught by the startup row: 1.89 us at slow against 1.5 us.
     - faults check of signoff/shelt.toml
     - run
   * - PF2
     - Planted fault: the precharge phase one cycle short in the RTL.
     - test
     - Caught by the sequencer bench's phase checks.
     - faults check of signoff/shelt.toml
     - run

6 Budgets of a second core
==========================

The budgets for a second core, with larger integrator currents and
capacitors, were reviewed once before any of it was built. The cases below
are those findings. Each names the bench that will judge it; "open" means
the second core is not built, and the figure given is that of the present
core from run R1 of the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 18 7

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering bench or run
     - Status
   * - SC1
     - Peaking budgeted at 15 degrees of excess phase, against 0.59 dB at
       200 nA on the schematic of the first core before extraction.
     - blocks
     - Budget in dB per contributor at 200 nA and fast: shifts at 30 times
       the cutoff, X node 30 fF or less, conveyor rise 0.1 dB; C1 and C2
       re-centred from a simulation.
     - ac bench (peak_db) and loop bench at three corners; 1.62 / 1.47 /
       1.95 dB now
     - open
   * - SC2
     - The noise budget does not close with its own levers (slow near 3.03
       to 3.08 nA, or 490 uA of supply).
     - blocks
     - Noise and supply in one table with the follower current as a lever;
       further levers to be found and the best point shown by simulation.
     - noise bench at three corners, power bench at tt; 3.34 / 4.03 /
       2.65 nA and 246 uA now
     - open
   * - SC3
     - The wake-up timeline leaves 0.15 us, and the second core's heavier
       lines and replica would not settle in their phases.
     - threatens
     - Line feeds and replica scale with their loads; each line's settling
       at slow printed against its phase.
     - whole and wakeup benches; lines settle by 2.91 us at slow now
     - open
   * - SC4
     - CI at 160 to 175 CPU minutes with longer wake-up runs.
     - threatens
     - Slow tails removed at their cause; the whole-IP row runs from PD
       release to READY plus 2 us; CPU time per bench recorded.
     - CI wall and CPU time in the closing note
     - open
   * - SC5
     - The whole IP does not fit in 0.179 mm2 with C1 and C2 scaled.
     - threatens
     - Floorplan with an area per block before drawing; C1 and C2 over
       devices where the MIM rules allow.
     - area of the assembled IP from its analog configuration; core
       182,951 um2 now
     - open
