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
     - closed by DR-11 and DR-13: both turn-off PMOS hold their gates at VOUT across every plate edge, and the reverse charge is a few tenths of a pC at every corner (README, section 2)
   * - DR-2
     - Plate skew between the PMOS-ended and NMOS-ended chains lets the
       falling plate lead (20 pC to 38 pC) or the rising plate lead by
       1 ns to 2 ns (back-conduction, idle current).
     - serious
     - Signed lead window of DR-1. A falling plate that leads is never
       allowed.
     - lead printed by the steady and bounce benches at every corner;
       bench/blocks/plates.sp at sf and fs
     - superseded: with both transfer devices held off the falling plate must lead (DR-19); the row plate_lead holds it at 1.2 ns or more at every corner and at 1.7 V and 2.5 V; at the crossings the lead is at least 1.64 ns, and 1.60 ns in the worst mismatch sample at fs, -40 C and 2.5 V, since the pull-up start resistor of DR-24 (doc/notes/crossings.md)
   * - DR-3
     - Bounce ratio. Each plate edge draws about 14 pC from die VDD in both
       netlists, while the technique only softens the transfer current
       step. Estimated ratio 0.8 to 1.0 against 0.6.
     - serious
     - Levers in order: tau_on towards 10 ns at tt, less shared charge per
       edge, gate-slope reduction on the plate pull-up. Each attempt
       recorded, the row never eased.
     - bounce bench, windowed and whole-cycle bounce of both netlists
     - closed by DR-12 for the specification's comparison: rows bounce_ratio and bounce_ratio_cycle met at tt (README, section 2); against the conventional doubler's best plate timing the ratio is 0.90 (DR-18)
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
     - open: the guard rings are drawn around the VOUT well of the transfer
       stage, and the start-up run with pnp_05v5 (`make substrate`,
       doc/notes/substrate.md) gives 1.20 nC at tt and 1.39 nC at ss_cold,
       above 1 nC; the wells are switched only in a schematic trial, so
       the item stays in signoff/pending (substrate_wells)
   * - DR-6
     - Switch budgets set at VGS 1.7 V, while the booster and transfer
       devices see VOUT - VDD, about 1.4 V, at ss_cold.
     - minor
     - Budgets restated at 1.4 V (VSB 1.7 V for the booster).
     - bench/blocks/switches.sp at ss_cold; startup bench at ss_cold
     - closed: booster 54.45 ohm extracted (signoff run signoff/booster.toml) and M4 54.7 ohm schematic at ss_cold; row vout met (README, section 2)
   * - DR-7
     - A tau_on range of 4 ns to 10 ns cannot come from the kit.
     - minor
     - Restated as 5 ns to 8 ns at tt and 10 ns or less at ss_cold.
     - bench/blocks/switches.sp at every corner
     - closed: tau_on 5.63 ns schematic and 6.44 ns extracted at tt, 6.61 ns extracted at ss_cold (signoff run signoff/transfer.toml)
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
     - bounce bench (peak_ns, peak_conventional_ns, ratio_cycle);
       row bounce_ratio_cycle
     - superseded by DR-14 and DR-19: the row plate_delay was replaced by bounce_ratio_cycle, which fails when a peak falls after the window
   * - DR-10
     - A model whose output resistance came from the 0.5 mA run would
       agree with the transistors by construction.
     - minor
     - Output resistance from runs at no load and 1 mA.
     - model bench
     - closed: the model bench fits R_out from runs at no load and 1 mA and
       compares the model with a third run at 0.5 mA that the fit never
       sees; model_agreement is met at the three corners (0.031 %, 0.976 %
       and 0.013 % in the CI run of commit 1353e25)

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
     - closed: every leaf cell is drawn (the level shifter, booster, transfer stage, plate driver, non-overlap generator and flying capacitor), and kordo simulates their extracted netlists for every row (signoff/kordo.toml, layout keys); only the conventional transfer stage and the wires between cells are schematics
   * - R2-2
     - A gate resistor on Kordo's plate pull-up only, with the pull-down
       chain delayed to keep the lead, leaves the conventional netlist with
       an early pull-up, so its bounce grows and flatters the ratio.
     - serious
     - Both netlists share one plate driver file with no gate resistor, and
       any slowing of the pull-up comes from predriver sizing. The bounce
       bench prints the lead of both netlists and fails when either leaves
       0.1 ns to 0.4 ns.
     - one plate driver file for both netlists; bench/bounce.sp prints
       both leads
     - fixed; the lead window rows were replaced by plate_lead (DR-19),
       and the conventional doubler's own sweep is DR-18

3 Cases from the reviews after the first build
==============================================

The first build lost the reverse-charge race to the booster, and its plan was
revised and reviewed twice, by reading and hand calculation. The table below
holds those findings, DR-11 to DR-23, with the run or test that covers each and
its status. Figures marked as extracted come from kordo with the drawn level
shifter, booster and transfer stage extracted (capacitance only) and the
non-overlap generator and plate drivers as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 24 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-11
     - Turn-off deadlock: MA shorted the gate to the far pump node, which
       the booster clamps, so the outgoing device turned off late (7.06 pC
       to 10.76 pC, 0.666 mA idle).
     - serious
     - MA ties the transfer gate to VOUT.
     - steady bench at every corner (reverse charge per device, MA-path
       charge); rows reverse_charge and idle_current
     - closed (README, section 2)
   * - DR-12
     - Clean switching unloads the plates: with 1 ns plate edges Kordo's
       bounce exceeded the conventional doubler's (ratio 1.65 here, 58 mV
       against 35 mV, with the undivided driver).
     - serious
     - Both plate edges ramped by divided final devices turned on in
       sequence and off at once.
     - bounce bench, windowed and whole cycle with peak times; rows
       bounce_ratio and bounce_ratio_cycle
     - closed (README, section 2); the ramps reach 2.2 ns to 3.1 ns, not the 4 ns
       to 6 ns planned (doc/notes/plates.md)
   * - DR-13
     - Incoming device with slow edges: released at the clock edge, its
       gate follows the falling far pump node and it conducts before its
       own node passes VOUT.
     - serious
     - The incoming MA is released only by UP, a latch set by its own
       plate.
     - steady bench reverse charge per device (reverse_charge_m4l,
       reverse_charge_m4r) and race_ns at every corner
     - closed: reverse charge 0.49 pC at most and race 1.61 ns at least
       over the three corners and the crossings (doc/notes/crossings.md)
   * - DR-14
     - Bounce window: a late plate edge puts the conventional doubler's
       peak after the 10 ns window.
     - serious
     - First plate motion within 3 ns, t_d no longer than the break needs,
       both peaks inside the window.
     - bounce bench (peak_ns, peak_conventional_ns); row
       bounce_ratio_cycle; steady bench first_motion_ns
     - closed: both peaks 7.2 ns to 8.5 ns after the edge, first motion
       2.9 ns (doc/notes/plates.md)
   * - DR-15
     - MA-path charge: the resistors conduct from VOUT for the whole hold,
       5 pC to 8 pC an edge.
     - minor
     - Idle budget restated; t_d and the hold kept short.
     - steady bench (ma_charge, iin at no load); row idle_current
     - closed: about 5 pC an edge, idle current met (README, section 2)
   * - DR-16
     - VOUT at ss_cold: the slow rising plate costs 10 mV to 25 mV.
     - minor
     - Rising edge 10 ns or less at ss_cold.
     - startup bench at ss_cold (row vout); steady bench rise_end_ns
     - row vout met (README, section 2); the rising plate ends 14.7 ns after the
       clock edge at ss_cold and 1.7 V, over the 10 ns budget
       (doc/notes/plates.md)
   * - DR-17
     - Start-up: a turn-off PMOS with its gate low conducts from a gate
       above VOUT into VOUT and forward-biases the VOUT well.
     - minor
     - Start-up text corrected; the pnp run includes the MA drains.
     - start-up run with pnp_05v5 at every p+ drain in the VOUT well
     - open: the MA drains are in the pnp run; a start-up sends 1.20 nC
       (tt) and 1.39 nC (ss_cold) into the substrate, mostly before VOUT
       reaches 1.3 V (doc/notes/substrate.md, pending substrate_wells)
   * - DR-18
     - A shared plate driver could suit Kordo and not the conventional
       doubler. With the divided driver the conventional bounce rose from
       35 mV to 49 mV at tt.
     - minor
     - One plate driver for both netlists; the conventional doubler's
       bounce swept over ramp and lead, and the ratio against its lowest
       value reported.
     - sweep outside CI, recorded in the datasheet
     - open: swept over 12 settings (doc/notes/fairness.md, rerun on
       commit 1353e25 after the pull-up start resistor); Kordo's bounce is
       1.03 of the conventional doubler's lowest with its peak inside the
       window, against 0.6 (pending bounce_best_timing)
   * - DR-19
     - Timing with the lead: the booster device turns off only after a
       part of the falling swing, so the rising plate must wait, and the
       edge may end after the window.
     - serious
     - The lead follows the falling pump node; its bound comes from a
       sweep of back-conduction against lead.
     - bench/blocks/lead_sweep.sp with scripts/lead_sweep.tcl
       (doc/notes/lead_window.md); row plate_lead at every corner, 1.7 V
       and 2.5 V
     - closed: bound 1.2 ns; lead 1.86 ns to 1.89 ns at 2.5 V with the
       pull-up start resistor of DR-24 (1.41 ns to 1.45 ns before)
   * - DR-20
     - UP hold at start-up: the incoming gate held at VOUT while its pump
       node rises a diode above VOUT, 120 pC to 200 pC an edge into the
       vertical PNP.
     - serious
     - pnp run and a 2 mA steady run print the substrate charge; well
       switching above 1 nC.
     - start-up run with pnp_05v5; steady run at 2 mA
     - open: start-up 1.20 nC to 1.39 nC, above 1 nC; the UP-hold range
       gives only 80 pC to 92 pC of it; diodes conduct at 2 mA. The wells
       are not switched yet (pending substrate_wells); the maximum load is
       rated at 0.75 mA, below the 0.93 mA onset at ss_cold and 1.7 V
   * - DR-21
     - UP threshold: a static gate on the plate switches at 55 % to 60 %
       of the swing and would clear under droop if set higher.
     - minor
     - UP is a latch set by the plate and cleared by PU.
     - steady bench reverse charge per device and race_ns at every corner
     - closed: race 1.61 ns at least over the corners and crossings
       (doc/notes/crossings.md)
   * - DR-22
     - VOUT at ss_cold falls to 3.12 V to 3.14 V with the later turn-on.
     - minor
     - Carried in the budget.
     - startup bench at ss_cold (row vout)
     - closed (README, section 2)
   * - DR-23
     - Level-shifter budget point: the NMOS-to-PMOS ratio grows at no
       load, 1.7 V and sf at -40 C.
     - minor
     - Budget stated at VOUT = 2 VDD, 1.7 V, ss_cold and sf at -40 C.
     - bench/blocks/level_shifter.sp with vout=2*vdd at ss_cold and
       sf_cold; row delay_fall of signoff/level_shifter.toml
     - closed: falling delay 0.96 ns at ss_cold and 0.90 ns at sf_cold
       (schematic), 1.04 ns extracted at ss_cold, against 1.5 ns

4 Cases from the review of release 2
====================================

The plan of release 2 was reviewed by reading and hand calculation before
its design work. The table below holds its findings, DR-24 to DR-27, and
DR-28, which a crossing run with every cell drawn found, with the run that
covers each. Figures marked as extracted come from kordo with the
level shifter, booster and transfer stage extracted and the non-overlap
generator and plate drivers as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 24 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-24
     - Lead from the pump node: at 1.7 V the booster is off after only
       0.2 V to 0.3 V of the falling pump node's fall, so a rising plate
       started from that node would lead by only about 1.2 ns, and in the
       conventional netlist the node is held near VOUT.
     - serious
     - The rising plate starts when the falling plate passes mid-swing,
       or at the later of that and the present delay.
     - steady bench at both supplies (row plate_lead); the fs and fs_cold
       crossings of `make crossings`
     - closed by another fix: the detector on the falling plate was built
       and held the lead (2.33 ns at fs_cold), but the shared driver moved
       the conventional doubler's peak after the 10 ns window and
       bounce_ratio read 3.96 (doc/notes/lead_fs.md). A 2.8 kohm resistor
       slows the pull-up start instead: lead 1.86 ns to 1.89 ns at 2.5 V
       at the three corners (CI run of commit 1353e25, extracted) and
       1.64 ns at fs_cold, bounce_ratio 0.502
   * - DR-25
     - Booster turn-on slope: the bounce step is the end of the falling
       plate caught by a booster already on, and no bypass across a
       booster gate resistor has a correctly timed drive.
     - serious
     - The falling plate's last pull-down segments first, then a
       turn-off PMOS on the booster gate released at UP.
     - bounce bench, steady back-conduction, start-up at ss_cold,
       fairness sweep
     - open, not built (signoff/pending, bounce_best_timing)
   * - DR-26
     - Substrate count: a PNP sized by saturation current makes a floating
       switched well look heavy and well coupled.
     - serious
     - Each drain junction as the kit's diode with its own area and a
       current-reading source, and a PNP sized by emitter area.
     - substrate record at tt and ss_cold
     - open, not built (signoff/pending, substrate_wells)
   * - DR-27
     - Standby current with CLK running: a clock gate behind the present
       input stage toggles 45 fF to 65 fF.
     - moderate
     - The gate at the CLK pin with minimum clocked devices, a flop on the
       falling CLK edge.
     - standby bench (rows standby_current and wake_time) and EN-edge
       bench (rows enable_phase and enable_reverse_charge), every corner
     - closed: standby current 0.084 uA to 0.122 uA at 2.5 V, of which
       the non-overlap generator with the gate draws 0.08 uA to 0.11 uA;
       shortest phase 97.88 ns over EN edges placed about both CLK edges
       and at the bisected aperture; wake 0.57 us (CI run of commit
       a8bff09, extracted core; doc/notes/enable.md)
   * - DR-28
     - Drawn cells: conventional bounce peak 11.3 ns after the edge at
       ss, 85 C, 2.5 V; ratio 3.19.
     - moderate
     - Earlier plate edges, ramps kept.
     - crossing row bounce_ratio_ss_hot
     - closed: 0.318 (doc/notes/bounce_window.md)

5 CPU time
==========

Each bench run takes one ngspice thread. The table below gives the wall time
of each run, read from the times of its deck and log in the run folders of
the CI run of commit 1353e25 on a clean clone restricted to two cores
(`taskset -c 0,1`), where two runs shared two cores while other runs used the
remaining six, so each time is close to its CPU time. The release 1 column gives the same for commit a174e81, where
23 runs shared eight cores. The rows of the modes give the same for the CI
run of commit a8bff09 on a clean clone, where the runs shared eight
cores, and were measured before they landed. In that run
the steady runs took 55 s to 70 s, the bounce runs 125 s to 199 s and the
start-up runs 164 s to 186 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time and largest step
     - Runs
     - Time a run
     - Release 1 (4 us or 13 us, 0.05 ns or 0.1 ns)
   * - startup
     - 13 us, 0.2 ns
     - 3
     - 116 s to 135 s
     - 177 s to 180 s
   * - steady
     - 3 us, 0.1 ns
     - 9
     - 46 s to 57 s
     - 104 s to 117 s
   * - bounce (two netlists)
     - 3 us, 0.1 ns
     - 11
     - 97 s to 131 s
     - 203 s to 258 s
   * - model (three runs in turn)
     - 3 x 4 us, 0.1 ns
     - 3
     - 171 s to 175 s
     - about 100 s, with the three runs side by side
   * - model with its standby run (four runs in turn), commit a8bff09
     - 3 x 4 us, 0.1 ns, and 5 us at 1 ns after the pump stops
     - 3
     - 261 s to 262 s
     -
   * - standby, commit a8bff09
     - 23.1 us, 2 ns in standby and 0.2 ns breakpoints after the wake
     - 6
     - 141 s to 175 s
     -
   * - enable (gate bisection, then kordo), commit a8bff09
     - about 19 ns a gate run, then 5.9 us of kordo at 0.1 ns
     - 3
     - 138 s to 170 s
     -
   * - slow_clock (the steady deck at 1 MHz), commit a8bff09
     - 15 us, 0.5 ns
     - 4
     - 57 s to 62 s
     -
   * - startup, commit 682ebb0, six drawn cells with merged fingers
     - 13 us, 0.2 ns
     - 3
     - 126 s to 135 s
     -
   * - steady, commit 682ebb0
     - 3 us, 0.1 ns
     - 9
     - 54 s to 62 s
     -
   * - bounce (two netlists), commit 682ebb0
     - 3 us, 0.1 ns
     - 11
     - 114 s to 136 s
     -
   * - model (four runs in turn), commit 682ebb0
     - 3 x 4 us, 0.1 ns, and the standby run
     - 3
     - 249 s to 263 s
     -
   * - standby, commit 682ebb0
     - 23.1 us, 2 ns in standby and 0.2 ns breakpoints after the wake
     - 6
     - 139 s to 145 s
     -
   * - enable, commit 682ebb0, the gate judged 30 ns after the edge
     - about 39 ns a gate run, then 5.9 us of kordo at 0.1 ns
     - 3
     - 150 s to 157 s
     -
   * - slow_clock, commit 682ebb0
     - 15 us, 0.5 ns
     - 4
     - 52 s to 58 s
     -
   * - startup, commit 4539115, plate driver retimed
     - 13 us, 0.2 ns
     - 3
     - 115 s to 128 s
     -
   * - steady, commit 4539115
     - 3 us, 0.1 ns
     - 9
     - 43 s to 54 s
     -
   * - bounce (two netlists), commit 4539115
     - 3 us, 0.1 ns
     - 11
     - 103 s to 134 s
     -
   * - model (four runs in turn), commit 4539115
     - 3 x 4 us, 0.1 ns, and the standby run
     - 3
     - 207 s to 217 s
     -
   * - standby, commit 4539115
     - 23.1 us, 2 ns in standby and 0.2 ns breakpoints after the wake
     - 6
     - 121 s to 136 s
     -
   * - enable, commit 4539115
     - about 39 ns a gate run, then 5.9 us of kordo at 0.1 ns
     - 3
     - 135 s to 141 s
     -
   * - slow_clock, commit 4539115
     - 15 us, 0.5 ns
     - 4
     - 50 s to 57 s
     -
   * - bounce at ss_hot, crossing record, outside CI, commit 4539115
     - 3 us, 0.1 ns
     - 1
     - 114 s of CPU (`time`, one core)
     -

With every cell drawn, Magic's extraction gives a device for each finger, which more than doubled a steady run's CPU time (112 s at tt against 45 s to 57 s). Kordo therefore simulates each drawn cell with the parallel fingers of every MOS merged into one device of m fingers (scripts/merge_fingers.tcl, make merged), which gives 71 s for the same run with VOUT and efficiency unchanged to 0.1 mV and 0.001 %, and the rows of commit 682ebb0 above, measured in the CI run of that commit on six cores while a two-core CI run used the other two. Merging changes the order of the random draws of the mismatch samples, whose worst bounce ratio moved from 0.444 to 0.424. The rows of commit 4539115 are read in the same way from its CI run on six cores, while its two-core run used the other two, and the crossing row's time is the CPU time of `signoff sim bench/records/crossings.toml bounce --corner ss_hot` alone on one core.

The pumped state settles within about 1 us from its initial condition (the
largest drift of mean VOUT between the last two microseconds was 0.06 mV at
ss_cold and ff_hot), so the steady and bounce benches measure the last of
three microseconds. The model bench keeps 4 us, because its 1 mA run at
ss_cold settles more slowly. At tt the 0.1 ns step moved no figure of the
steady and bounce benches by more than 0.4 % against 0.05 ns, and the 0.2 ns
step of the start-up bench moved VOUT at ss_cold by 0.04 mV.

The whole CI run is given below with each core count, each on a clean clone
with an empty HOME.

.. list-table::
   :header-rows: 1

   * - Run
     - Cores
     - Wall time
     - kordo spec check
     - kordo faults
   * - commit 1353e25, `taskset -c 0,1`
     - 2
     - 1806 s
     - 1340 s
     - 385 s
   * - commit f2abaaf (circuits and benches of 1353e25), eight cores
     - 8
     - 631 s
     - 423 s
     - 132 s
   * - commit a8bff09, with the enable, standby and 1 MHz rows, eight cores
     - 8
     - 1000 s
     - 702 s
     - 174 s
   * - commit a8bff09, `taskset -c 0,1`, while `make` ran on the other cores
     - 2
     - 2941 s
     - 2373 s
     - 458 s
   * - commit 682ebb0, every cell drawn, fingers merged, `taskset -c 2-7`
     - 6
     - 1183 s
     - 804 s
     - 151 s
   * - commit 682ebb0, `taskset -c 0,1`, at the same time as the run above
     - 2
     - 2918 s
     - 2276 s
     - 424 s
   * - commit 4539115, plate driver retimed, `taskset -c 2-7`
     - 6
     - 1072 s
     - 720 s
     - 140 s
   * - commit 4539115, `taskset -c 0,1`, at the same time as the run above
     - 2
     - 2561 s
     - 2025 s
     - 331 s
