# Kordo

Kordo is an on-chip cross-coupled switched-capacitor voltage doubler in SKY130 for a battery-powered microcontroller. It lifts a 1.7 V to 2.5 V supply to about twice that for analog-mux and sampling-switch gates, and delivers 0.5 mA at 3.1 V or more from 1.7 V. Two 300 pF MIM flying capacitors are pumped in anti-phase at 5 MHz. Break-before-make with gate-slope reduction sets it apart from a plain doubler: a res_high_po resistor in series with each transfer-PMOS gate slows its turn-on, and a small PMOS driven from a level shifter on VOUT shorts the resistor at turn-off. Every device is a g5v0d10v5 transistor, a res_high_po resistor or a cap_mim_m3_1 capacitor.

## 1 Block diagram

The clock enters the non-overlap generator, whose two phases drive the plate drivers and whose level-shifter drive sets the turn-off PMOS on VOUT.

```
 CLK --> nonoverlap --PH1,PH2--> plate_driver L --PLATEL--||CFL--+ PUMPL
              |                  plate_driver R --PLATER--||CFR--+ PUMPR
              |                                                  |
              +--LSA,LSB--> level_shifter L,R --LSL,LSR--+       |
                            (supply VOUT)                |       |
                                                         v       v
                                  booster (VDD to PUMPL, PUMPR, cross-coupled)
                                  transfer (PUMPL, PUMPR to VOUT: M4L, M4R,
                                            RGL, RGR, MAL, MAR)  --> VOUT
```

The macro has four pins, listed below.

| Pin  | Direction | Range          | Description                                  |
|------|-----------|----------------|----------------------------------------------|
| CLK  | input     | 0 to VDD       | 5 MHz clock, 50 % duty                       |
| VDD  | supply    | 1.7 V to 2.5 V | battery supply, shared with the CPU          |
| VSS  | ground    | 0 V            | substrate and ground                         |
| VOUT | output    | about 2 VDD    | 0.5 mA load, on 500 pF of MIM outside the IP |

## 2 Results

The table below gives each row of the specification with its worst figure over the corners it names. Every figure comes from the schematic (leaf blocks as transistors with junction areas, estimated wire loads), from `signoff run signoff/kordo.toml` as CI runs it on a clean clone of the commit that last changed a circuit (a70492d). No figure in these two tables is extracted yet, although the specification wants vout, bounce_ratio, reverse_charge and efficiency on the extracted layout.

| Row | Figure | Limit | Corners | Status |
|-----|-------:|------:|---------|--------|
| vout_typical | 3.191 V | at least 3.1 V | tt, VDD 1.7 V, 0.5 mA | met |
| vout | 3.174 V (ss_cold) | at least 3.1 V | all three, VDD 1.7 V, 0.5 mA | met |
| startup | 2.63 us (ss_cold) | at most 10 us | all three, VDD 1.7 V, 0.5 mA | met |
| efficiency | 63.0 % | at least 60 % | tt, VDD 2.5 V, 0.5 mA | met |
| reverse_charge | 10.76 pC (ff_hot) | at most 2 pC | all three, VDD 2.5 V, 0.5 mA | not met |
| idle_current | 0.666 mA | at most 0.5 mA | tt, VDD 2.5 V, no load | not met |
| bounce_ratio | 0.742 | at most 0.6 | tt, VDD 2.5 V, 0.5 mA | not met |
| bounce_ratio_corners (stretch) | 0.947 (ff_hot) | at most 0.6 | all three | not met, gates nothing |
| bounce_ratio_mismatch (stretch) | 0.743 (sample 2 of 8) | at most 0.6 | tt, eight fixed seeds | not met, gates nothing |
| model_agreement | none | at most 3 % | all three | the model is not built |

The project adds three rows of its own, from the design review, listed below.

| Row | Figure | Limit | Corners | Status |
|-----|-------:|------:|---------|--------|
| plate_lead | 0.135 ns to 0.161 ns | 0.1 ns to 0.4 ns | all three, VDD 2.5 V, 0.5 mA | met |
| plate_lead_conventional | 0.111 ns to 0.119 ns | 0.1 ns to 0.4 ns | all three, VDD 2.5 V, 0.5 mA | met |
| plate_delay | 4.96 ns | at most 5 ns | tt, VDD 2.5 V, 0.5 mA | met |

The corners are tt (2.1 V, 27 C), ss_cold (ss, 1.7 V, -40 C, high resistance, low capacitance) and ff_hot (ff, 2.5 V, 85 C, low resistance, high capacitance). A row that names a supply runs at that supply at every corner. The reverse charge and idle current are set by a race between the booster and the outgoing transfer device that the plate lead does not win (doc/notes/lead_window.md), and the bounce attempts are in doc/notes/bounce.md. doc/design_review.rst holds the review findings and what covers each.

The booster and the level shifter are drawn by layout/core.tcl from the kit's device generators, and each is signed off alone on its extracted layout (capacitance only) by a configuration of its own. The table below gives their areas and rows at each corner, from `signoff run signoff/booster.toml` and `signoff run signoff/level_shifter.toml`, with the schematic figure at ss_cold from `make blocks CORNER=ss_cold` beside them. The booster device is held at its budget bias (gate at 2 VDD - 0.3 V, source at VDD, 10 mV across), and the level shifter drives the gate of a 100 um by 0.5 um PMOS plus 20 fF at VOUT = 2 VDD.

| Block | Area | Row | Limit | tt | ss_cold | ff_hot | Schematic, ss_cold | Status |
|-------|-----:|-----|------:|---:|--------:|-------:|-------------------:|--------|
| booster | 1035.5 um2 | r_on | at most 55 ohm | 16.56 ohm | 54.45 ohm | 12.99 ohm | 54.31 ohm | met |
| level_shifter | 442.9 um2 | delay_fall | at most 1.5 ns | 0.730 ns | 1.044 ns | 0.641 ns | 0.947 ns | met |

The booster sits in a VSS p+ ring inside a VDD n-well ring, and its PUMPL, VDD and PUMPR straps are metal3 about 11 um wide. The level shifter's PMOS sit in the VOUT n-well inside an n+ ring, with a VSS p+ ring round the well and round the NMOS row. signoff/kordo.toml still simulates both blocks as schematics with their estimated wire loads.

## 3 Use

The project needs ngspice (45), the SKY130 kit under `$PDK_ROOT` (sky130A), Magic (8.3), tclsh, make, and `signoff`, the sign-off command installed on the design machines. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

On a fresh machine two commands do all the set-up and work. Each installs tclsh from Debian's packages when it is missing, and stops with an error when ngspice, `signoff` or the kit is missing.

| Command      | What it does |
|--------------|--------------|
| `make`       | main job: the start-up and steady benches at the typical corner, printing their figures and rows; it exits non-zero while a row at tt is missed, as reverse_charge and idle_current are today |
| `make check` | the tests of the project's own measurements and the layout, then `signoff run` on signoff/kordo.toml and on each drawn block's configuration, over every corner; this is the test command that CI runs |

Other targets are `make test` (the measurement tests alone), `make layout` (the drawn blocks into build/layout) and `make blocks CORNER=ss_cold` (every block bench in bench/blocks at one corner, outside sign-off). One bench at one corner runs with `signoff sim signoff/kordo.toml steady --corner tt`.

## 4 Files

The tree is laid out as listed below.

| Path | Contents |
|------|----------|
| circuit/ | one SPICE subcircuit a block; kordo.sp and kordo_conventional.sp are the top levels, kordo_core.sp the part they share |
| bench/ | the start-up, steady and bounce decks, and the per-edge charge and bounce measurements (Tcl) |
| bench/blocks/ | block benches, run by scripts/blockbench.tcl, and the rows of the drawn blocks |
| layout/ | core.tcl, the Magic script that draws the core cells |
| signoff/ | the sign-off configurations (kordo and one for each drawn block), the locked limits and the pending list |
| tests/ | tests of the measurements; tests/cases holds their inputs |
| doc/ | the design review table and design notes |

## 5 Open items

Every row that is not met yet, and every part of the specification not built yet, is listed in signoff/pending with its figure and reason, and CI prints that list. The macro holds no logic, so no logic bench, reset test, OpenROAD flow or logic fault applies.
