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
     - Not built yet: the drawn core gets its own configuration of kind
       analog with DRC, LVS and a layout fault, and the dc, ac and noise
       benches move to its extracted netlist. Listed in signoff/pending.
     - none yet
   * - 2
     - At 200 nA the sense node and X may not settle before the precharge
       samples VLOG, so READY could rise with the output about 15 % low.
     - Still open and listed: the wake-up at 200 nA, 10 uA and 50 uA misses
       the 2 % settling at READY for a reason that acts at every current
       (the level shifts recover slowly from their parking), so the case
       cannot yet be told apart; the 200 nA and 50 uA runs are recorded by
       make wakeup in runs/wakeup.txt.
     - wake-up make target at 200 nA and 50 uA
   * - 3
     - A sequencer in d_cosim draws no supply current, so the power bench
       would leave out its clock and leakage current.
     - Fixed: the power bench simulates the synthesised sequencer netlist of
       kit cells as transistors on the measured VDD.
     - power bench
