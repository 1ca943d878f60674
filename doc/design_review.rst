=========================
Kordo design review table
=========================

1 Findings
==========

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and it was corrected before any block was drawn.
The table below holds each finding with its failing case, severity, the fix or
the reason for none, and the run or test that covers it. The status column
says whether the finding is closed by what has been built and run so far.
Every figure quoted is a schematic figure from the run named beside it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 24 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - Outgoing transfer device M4R conducts from VOUT into the falling
       PUMPR until its gate, following PUMPL through MAR, reaches
       VOUT - |VTP|. VDD 2.5 V, 0.5 mA, plates simultaneous.
     - serious
     - The rising plate leads the falling one by a window delta. MA
       on-resistance x C_G(M4) 0.1 ns or less. M4 no stronger than 55 ohm.
     - steady bench (reverse charge per device, back-conduction, lead);
       lead sweep of bench/blocks/lead_sweep.sp
     - open: 7.06 pC to 10.76 pC over the corners; the booster clamp of the rising pump node defeats the lead (doc/notes/lead_window.md)
   * - DR-2
     - Plate skew between the PMOS-ended and NMOS-ended chains lets the
       falling plate lead (20 pC to 38 pC) or the rising plate lead by
       1 ns to 2 ns (back-conduction, idle current).
     - serious
     - Signed lead window of DR-1. A falling plate that leads is never
       allowed.
     - lead printed by the steady and bounce benches at every corner;
       bench/blocks/plates.sp at sf and fs
     - closed: lead 0.135 ns to 0.161 ns in the whole circuit at the three corners at 2.5 V; bench/blocks/plates.sp holds 0.141 ns to 0.303 ns at eight corners and at sf and fs with 1.7 V and 2.5 V (doc/notes/plates.md)
   * - DR-3
     - Bounce ratio. Each plate edge draws about 14 pC from die VDD in both
       netlists, while the technique only softens the transfer current
       step. Estimated ratio 0.8 to 1.0 against 0.6.
     - serious
     - Levers in order: tau_on towards 10 ns at tt, less shared charge per
       edge, gate-slope reduction on the plate pull-up. Each attempt
       recorded, the row never eased.
     - bounce bench, windowed and whole-cycle bounce of both netlists
     - open: ratio 0.742 at tt after three recorded attempts (doc/notes/bounce.md)
   * - DR-4
     - A signed integral of OUTL and OUTR reads about -50 pC whatever the
       reverse flow, and the incoming device's reverse pulse hides under
       its forward charge.
     - serious
     - Only the part of each pin current flowing from VOUT into the pump
       node is integrated, per pin, the pins are added and the worst edge
       is taken.
     - bench/edge_charge.tcl with tests/edge_charge.test (known answers in
       both orders and on both pins, garbled and missing input)
     - closed
   * - DR-5
     - Start-up with CLK held low: VOUT reaches only a few hundred
       millivolts, and the first cycles push about 20 mA through the
       drain-to-well diodes, a vertical PNP into the substrate.
     - serious
     - Start-up text corrected. Guard rings around the VOUT well. Bulk
       switching of the M4 wells as the fallback.
     - start-up run with pnp_05v5 at each p+ drain, outside CI
     - open, the run with pnp_05v5 and the layout are not built
   * - DR-6
     - Switch budgets set at VGS 1.7 V, while the booster and transfer
       devices see VOUT - VDD, about 1.4 V, at ss_cold.
     - minor
     - Budgets restated at 1.4 V (VSB 1.7 V for the booster).
     - bench/blocks/switches.sp at ss_cold; startup bench at ss_cold
     - closed: booster 54.3 ohm and M4 54.7 ohm at ss_cold; VOUT 3.174 V at ss_cold
   * - DR-7
     - A tau_on range of 4 ns to 10 ns cannot come from the kit.
     - minor
     - Restated as 5 ns to 8 ns at tt and 10 ns or less at ss_cold.
     - bench/blocks/switches.sp at every corner
     - closed: tau_on 5.5 ns at tt and 5.6 ns at ss_cold (bench/blocks/switches.sp)
   * - DR-8
     - About 30 runs of a 13 us transient barely fit 30 minutes of CI.
     - minor
     - Rows that need no start-up use short runs from .ic that prove they
       settled. Every deck sets its maximum step.
     - CPU time of each bench, recorded below
     - closed: figures in section 3
   * - DR-9
     - At ss_cold the plate edge lands at the end of the 10 ns bounce
       window.
     - minor
     - The plate edge falls within the first 5 ns of the window at tt.
       The whole-cycle bounce is printed beside the windowed one.
     - row plate_delay of signoff/kordo.toml; bounce bench
       (bounce_cycle_mv)
     - closed: the plate edge lands 4.96 ns after the clock edge at tt, 4.71 ns at ss_cold and 5.11 ns at ff_hot
   * - DR-10
     - A model whose output resistance came from the 0.5 mA run would
       agree with the transistors by construction.
     - minor
     - Output resistance from runs at no load and 1 mA.
     - model bench
     - open, the model is not built

2 Cases from the second review
==============================

A second reading of the plan found two more cases. Both held for the plan
and are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R2-1
     - The rows that the specification wants extracted (VOUT, bounce,
       reverse charge, efficiency) would be judged on schematics, since the
       drawn blocks get configurations of their own with one row each. At
       ss_cold 4 pF of layout capacitance a pump node lowers VOUT by about
       26 mV, which the schematic row cannot see.
     - serious
     - Once the level shifter, booster and transfer stage are drawn, their
       extracted netlists replace the schematics inside kordo for the
       vout, bounce_ratio, reverse_charge and efficiency rows, and those
       runs fail if an extracted netlist is missing.
     - signoff/kordo.toml, by the layout key of each drawn cell
     - open, no block is drawn yet (listed as pending)
   * - R2-2
     - A gate resistor on Kordo's plate pull-up only, with the pull-down
       chain delayed to keep the lead, leaves the conventional netlist with
       an early pull-up, so its bounce grows and flatters the ratio.
     - serious
     - Both netlists share one plate driver file with no gate resistor, and
       any slowing of the pull-up comes from predriver sizing. The bounce
       bench prints the lead of both netlists and fails when either leaves
       0.1 ns to 0.4 ns.
     - rows plate_lead and plate_lead_conventional of signoff/kordo.toml
       at every corner; bench/bounce.sp
     - fixed

3 CPU time
==========

Each bench run takes one ngspice thread. The table below gives the time of
one run, read from its run folder of `signoff run signoff/kordo.toml`
(eight runs at once on eight cores, so close to CPU time). The whole spec
check took 128 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - Time a run
   * - startup
     - 13 us
     - 49 s to 55 s
   * - steady
     - 4 us
     - 28 s to 29 s
   * - bounce (two netlists)
     - 4 us
     - 59 s to 64 s

