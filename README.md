# Kordo

Kordo is an on-chip cross-coupled switched-capacitor voltage doubler in SKY130 for a battery-powered microcontroller. It lifts a 1.7 V to 2.5 V supply to about twice that for analog-mux and sampling-switch gates, and delivers 0.5 mA at 3.1 V or more from 1.7 V. Two 300 pF MIM flying capacitors are pumped in anti-phase at 5 MHz. Break-before-make with gate-slope reduction sets it apart from a plain doubler: a res_high_po resistor in series with each transfer-PMOS gate slows its turn-on, and a turn-off PMOS driven from a level shifter ties the gate to VOUT, bypassing the resistor, so that both transfer devices are held off across every plate edge. Every device is a g5v0d10v5 transistor, a res_high_po resistor or a cap_mim_m3_1 capacitor.

## 1 Block diagram

The clock enters the non-overlap generator, whose two phases drive the plate drivers. Each plate driver gives UP once its plate is up, and its level shifter turns UP into the gate drive of the turn-off PMOS on VOUT.

```
 CLK --> nonoverlap --PH1,PH2--> plate_driver L --PLATEL--||CFL--+ PUMPL
 EN  --> (clock gate)
                                 plate_driver R --PLATER--||CFR--+ PUMPR
                                   |  UPL,UPBL / UPR,UPBR        |
                                   v                             |
                            level_shifter L,R --LSL,LSR--+       |
                            (supply VOUT)                |       |
                                                         v       v
                                  booster (VDD to PUMPL, PUMPR, cross-coupled)
                                  transfer (PUMPL, PUMPR to VOUT: M4L, M4R,
                                            RGL, RGR, MAL, MAR)  --> VOUT
```

Each plate driver divides its final pull-up and pull-down into four segments, which a poly-MIM delay line turns on about 1.7 ns apart at tt and which all turn off together, so that both plate edges are ramped. A poly resistor slows the start of the pull-up, so that the falling plate leads by at least 1.2 ns at mid-swing even at the fs corner, where the pull-down NMOS is the weak device. At each clock edge the outgoing side's UP is cleared at once, and its turn-off PMOS ties the transfer gate to VOUT before either plate moves. The incoming side's turn-off PMOS is released only once its own plate is up, and its transfer gate then falls through the gate resistor.

EN enters a clock gate at the CLK pin, a flop clocked on the falling CLK edge whose output passes CLK to the non-overlap generator. The gate opens and closes only while CLK is low, so every plate phase is whole whenever EN changes. With EN low the pump rests with the right plate up and its transfer device holding VOUT, and every block is static CMOS, so the supply current is leakage and the few femtofarads that CLK still toggles.

The macro has five pins, listed below.

| Pin  | Direction | Range          | Description                                  |
|------|-----------|----------------|----------------------------------------------|
| CLK  | input     | 0 to VDD       | 5 MHz clock (1 MHz in the low-power mode), 50 % duty |
| EN   | input     | 0 to VDD       | high to run, low for standby; asynchronous to CLK |
| VDD  | supply    | 1.7 V to 2.5 V | battery supply, shared with the CPU          |
| VSS  | ground    | 0 V            | substrate and ground                         |
| VOUT | output    | about 2 VDD    | 0.5 mA load, on 500 pF of MIM outside the IP |

## 2 Results

The datasheet, doc/datasheet.md, gives every figure at each corner with its source and run, the load curves, the comparison with the conventional doubler, the real-number model's records and the area. This section sums it up.

The table below gives each row of the specification with its worst figure over the corners it names, from `signoff run signoff/kordo.toml` on the circuits of commit 40911d8. In that run every leaf cell is simulated from its extracted layout (capacitance only), and only the wires between cells are estimated loads. Signoff calls the bounce figures schematic ones, because the conventional doubler's transfer stage, against which they are taken, is not drawn.

| Row | Figure | Limit | Corners | Status |
|-----|-------:|------:|---------|--------|
| vout_typical | 3.180 V | at least 3.1 V | tt, VDD 1.7 V, 0.5 mA | met |
| vout | 3.152 V (ss_cold) | at least 3.1 V | all three, VDD 1.7 V, 0.5 mA | met |
| startup | 2.65 us (ss_cold) | at most 10 us | all three, VDD 1.7 V, 0.5 mA | met |
| efficiency | 72.0 % | at least 60 % | tt, VDD 2.5 V, 0.5 mA | met |
| reverse_charge | 0.477 pC (ss_cold) | at most 2 pC | all three, VDD 2.5 V, 0.5 mA | met |
| idle_current | 0.345 mA | at most 0.5 mA | tt, VDD 2.5 V, no load | met |
| bounce_ratio | 0.426 | at most 0.6 | tt, VDD 2.5 V, 0.5 mA | met |
| bounce_ratio_corners (stretch) | 0.489 (ff_hot) | at most 0.6 | all three | met |
| bounce_ratio_mismatch (stretch) | 0.442 (sample 1 of 8) | at most 0.6 | tt, eight fixed seeds | met |
| model_agreement | 0.980 % (ss_cold) | at most 3 % | all three, corner supply, 0.5 mA | met |

The project adds rows of its own, from the design review, listed below.

| Row | Figure | Limit | Corners | Status |
|-----|-------:|------:|---------|--------|
| bounce_ratio_cycle | 0.427 | at most 0.6 | tt, VDD 2.5 V, 0.5 mA | met |
| device_voltage | 5.11 V (ss_cold, no load) | at most 5.5 V | all three, VDD 2.5 V, no load and 0.5 mA | met |
| plate_lead | 2.329 ns (ff_hot, 2.5 V) | at least 1.2 ns | all three, VDD 1.7 V and 2.5 V, 0.5 mA | met |

The enable and the low-power clock add the rows below, from the same run.

| Row | Figure | Limit | Corners | Status |
|-----|-------:|------:|---------|--------|
| standby_current | 0.460 uA (ff_hot) | at most 1 uA | all three, VDD 2.5 V, no load, EN low, CLK at 5 MHz | met |
| wake_time | 0.57 us | at most 1 us | all three, VDD 1.7 V, 0.5 mA applied as EN rises after 20 us of standby | met |
| enable_phase | 97.29 ns (tt) | at least 95 ns | all three, VDD 2.5 V, 0.5 mA, EN edges about both CLK edges | met |
| enable_reverse_charge | 0.477 pC (ss_cold) | at most 2 pC | all three, VDD 2.5 V, 0.5 mA, EN edges about both CLK edges | met |
| vout_1mhz | 3.201 V (ss_cold) | at least 3.1 V | all three, VDD 1.7 V, 0.1 mA, CLK at 1 MHz | met |
| idle_current_1mhz | 0.069 mA | at most 0.1 mA | tt, VDD 2.5 V, no load, CLK at 1 MHz | met |

The gate and its benches are described in doc/notes/enable.md, with each figure at each corner.

The corners are tt (2.1 V, 27 C), ss_cold (ss, 1.7 V, -40 C, high resistance, low capacitance) and ff_hot (ff, 2.5 V, 85 C, low resistance, high capacitance). A row that names a supply runs at that supply at every corner. The whole-cycle bounce ratio guards the windowed one against a peak after the 10 ns window, and the lead bound comes from the sweep in doc/notes/lead_window.md. The conventional doubler's plates move only when the last segments of the shared driver turn on, so the drawn driver is timed to put that moment, and the bounce peaks of both netlists, inside the window or at its end: 9.0 ns to 10.1 ns after the clock edge at the three corners, where each netlist's swing inside the window lies within 0.3 % of its whole-cycle figure. At ss and 85 C, where the plates move latest, the conventional doubler's peak comes 10.06 ns after the edge, and its swing inside the window is 46.7 mV of its 48.4 mV (doc/notes/bounce_window.md). The plan's detector on the falling plate held the lead but moved the conventional doubler's bounce after the window, so a fixed slowing of the pull-up start holds the lead at the fs crossings instead (doc/notes/lead_fs.md). The conventional doubler's bounce depends strongly on its plate timing. Swept over the ramp and lead of its plates (doc/notes/fairness.md), its lowest bounce with the peak inside the window is 22.0 mV, against which Kordo's 22.6 mV (schematic) gives 1.03, so the bounce advantage holds only against the shared driver. The corner crossings (doc/notes/crossings.md, `make crossings` on commit 40911d8 with every leaf cell extracted) meet every row of the specification, with the plate lead at least 1.99 ns and the bounce ratio at most 0.518, but the booster reads 71 ohm at fs and -40 C. The start-up sends 1.2 nC to 1.4 nC into the substrate through the transfer PMOS drains (doc/notes/substrate.md), above the 1 nC allowed. Each of these is listed in signoff/pending. The plan's 4 ns to 6 ns plate ramps and the 10 ns end of the rising plate at ss_cold are not reached (doc/notes/plates.md). doc/design_review.rst holds the review findings and what covers each.

Every leaf cell is drawn by layout/core.tcl from the kit's device generators, and each is signed off alone on its extracted layout by a configuration of its own (signoff/CELL.toml), with zero DRC errors and an LVS match. The table below gives their areas and rows at each corner, with the schematic figure beside them. The figures of the level shifter, booster and transfer stage come from the CI run of commit 1353e25, those of the flying capacitor from `signoff sim` of its configuration's bench at each corner on commit 21aa347, and those of the plate driver and non-overlap generator from the same command on commit 40911d8, with the schematic figures from `tclsh scripts/blockbench.tcl BENCH ss_cold` on that commit. The booster is sized for fs at 27 C and 1.7 V, where its NMOS is weakest (doc/notes/switches.md). The plate driver's configuration extracts resistance as well as capacitance, so its row counts the diffusion contacts, which the models leave out, and its pull-down misses the 55 ohm budget by 1.6 ohm there (doc/notes/layout.md, listed in signoff/pending). Kordo's own benches extract capacitance only.

| Block | Area | Row | Limit | tt | ss_cold | ff_hot | Schematic | Status |
|-------|-----:|-----|------:|---:|--------:|-------:|----------:|--------|
| level_shifter | 442.9 um2 | delay_fall, into a 100 um PMOS gate at VOUT = 2 VDD | at most 1.5 ns | 0.730 ns | 1.044 ns | 0.641 ns | 0.947 ns at ss_cold | met |
| booster | 1166.7 um2 | r_on, gate at 2 VDD - 0.3 V | at most 55 ohm | 13.80 ohm | 45.38 ohm | 10.82 ohm | 45.3 ohm at ss_cold, 53.8 ohm at fs | met |
| transfer | 2846.6 um2 | tau_on | 5 ns to 8 ns at tt | 6.44 ns | 6.61 ns | 6.21 ns | 5.63 ns at tt | met |
| plate_driver | 6537.9 um2 | ron_pulldown, the whole final NMOS, 50 mV across | at most 55 ohm at ss_cold | 49.69 ohm | 56.61 ohm | 47.43 ohm | 50.48 ohm at ss_cold | open |
| nonoverlap | 2195.8 um2 | dead_time, the shorter of both edges, phases loaded by the plate drivers' input inverters | at least 2.31 ns at ss_cold | 1.440 ns | 2.414 ns | 1.124 ns | 1.912 ns at ss_cold | met |
| flying_cap | 189194.8 um2 | capacitance, TOP to BOT at 1 MHz | 285 pF to 315 pF at tt | 305.2 pF | 270.5 pF | 341.8 pF | 300.0 pF at tt | met |
| flying_cap | | bottom_ratio, bottom plate to VSS over TOP to BOT | at most 1.2 % at tt | 0.798 % | 0.900 % | 0.713 % | none in the schematic | met |

The plate driver's pull-up reads 40.36 ohm, 57.04 ohm and 34.86 ohm in the same runs at tt, ss_cold and ff_hot. The drawn core (the six cells, each counted once) covers 202,385 um2, and the macro's cells, with the level shifter, plate driver and flying capacitor twice, cover 398,560 um2, of which the flying capacitors are 94.9 %. The wires between cells stay estimated until the macro is assembled. The pictures below come from `make plots`, which generated them: the level shifter, booster, transfer stage, non-overlap generator and plate driver, then one flying capacitor.

![Drawn cells: level shifter, booster, transfer stage, non-overlap generator, plate driver](doc/plots/core_layout.png)

![Drawn flying capacitor, 11 by 15 units of 30 um by 30 um](doc/plots/flying_cap_layout.png)

## 3 Use

The project needs ngspice (45), the SKY130 kit under `$PDK_ROOT` (sky130A), Magic (8.3), KLayout (for `make plots` and signoff's DRC), Icarus Verilog (for the real-number model), tclsh, make, and `signoff`, the sign-off command installed on the design machines. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

On a fresh machine two commands do all the set-up and work. Each installs tclsh and Icarus Verilog from Debian's packages when they are missing, and stops with an error when ngspice, Magic, `signoff` or the kit is missing.

| Command      | What it does |
|--------------|--------------|
| `make`       | main job: draws the layouts, then runs the start-up and steady benches at the typical corner, printing their figures and rows; it exits non-zero when a row at tt is missed |
| `make check` | the tests of the project's own measurements and the layout, then `signoff run` on signoff/kordo.toml and on each drawn block's configuration, over every corner; this is the test command that CI runs |

`bash .ci/run` on a clean clone with an empty HOME, with every cell drawn and extracted and the plate driver retimed (commit 4539115), took 1072 s on six cores (`taskset -c 2-7`), of which the kordo spec check took 720 s and its faults 140 s, and 2561 s on two cores (`taskset -c 0,1`, run at the same time), of which the kordo spec check took 2025 s and its faults 331 s. Both ended SIGNOFF PASS for kordo and for each drawn cell but the plate driver, whose configuration ends SIGNOFF OPEN on its listed pull-down row, and `make` on a fresh clone with an empty HOME passed in 194 s on six cores while the two-core run went on. doc/design_review.rst gives the time of each bench and of the earlier CI runs.

Other targets are listed below. The records run outside CI, and their results are kept in the notes under doc/notes and in the datasheet.

| Command | What it does |
|---------|--------------|
| `make test` | the tests of the project's own measurements and of the model's arithmetic |
| `make layout` | the drawn blocks into build/layout |
| `make merged` | Magic's extraction of each drawn cell with the parallel fingers of every MOS merged into one device, into build/merged, which kordo simulates |
| `make plots` | the layout picture |
| `make model` | the model bench at the three corners, with a Verilator lint of the model |
| `make loadstep`, `make spectrum` | the model's millisecond load steps and output spectrum, with their plots |
| `make loadstep-compare` | a load step from 0.5 mA to 1 mA in the transistors beside the model's, at each corner |
| `make curves` | the load sweep, start-up and die VDD runs behind the datasheet's curves (about an hour on one core) |
| `make crossings`, `make fairness`, `make substrate` | the corner crossings (on commit 40911d8 its block benches took 872 s and, with `CROSSINGS="--jobs 3"`, its whole-circuit runs 1529 s; `CROSSINGS="--only bounce --corners fs"` runs a part), the conventional doubler's bounce sweep and the start-up run with the substrate PNP |
| `make blocks CORNER=ss_cold` | every block bench in bench/blocks at one corner |
| `tclsh scripts/lead_sweep.tcl CORNER GAP START ...` | the lead sweep |

One bench at one corner runs with `signoff sim signoff/kordo.toml steady --corner tt`.

## 4 Files

The tree is laid out as listed below.

| Path | Contents |
|------|----------|
| circuit/ | one SPICE subcircuit a block; kordo.sp and kordo_conventional.sp are the top levels, kordo_core.sp the part they share |
| bench/ | the start-up, steady, bounce, standby and EN-edge decks, the per-edge charge, bounce, wake and plate-phase measurements, and the check of what signoff hands a command bench (Tcl) |
| bench/blocks/ | block benches, run by scripts/blockbench.tcl, and the rows of the drawn blocks |
| layout/ | core.tcl, the Magic script that draws the core cells |
| signoff/ | the sign-off configurations (kordo, one for each drawn block, and extract.toml, which make merged extracts with), the locked limits and the pending list |
| model/ | the real-number SystemVerilog model, its testbench and the model bench |
| bench/records/ | decks and configurations of the records outside CI |
| scripts/ | block-bench runner, finger merge, sweeps, records and the plot scripts |
| tests/ | tests of the measurements and the model; tests/cases holds their inputs, tests/faults the planted faults |
| doc/ | the datasheet, the design review table, design notes and plots |

## 5 Open items

Every row that is not met yet, and every part of the specification not built yet, is listed in signoff/pending with its figure and reason, and CI prints that list. The planted faults are listed in signoff/kordo.toml and signoff/transfer.toml: a flying capacitor at half its size, the turn-off PMOS wired across its gate resistor, and a gate-resistor segment shorted in the layout. The macro holds no logic, so no logic bench, reset test, OpenROAD flow or logic fault applies.
