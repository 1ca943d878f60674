# Drawn leaf cells

## 1 Cells

Every leaf cell of the core is drawn by layout/core.tcl from the kit's device generators, one procedure a cell, and each takes its device sizes from a table at the head of its procedure. The table lists the cells.

| Cell | Outline (um) | Area (um2) | Drawn as |
|------|--------------|-----------:|----------|
| level_shifter | 12.33 x 35.92 | 442.9 | three columns of a PMOS over an NMOS, in the VOUT well |
| booster | 28.10 x 41.52 | 1166.7 | XM1L and XM1R side by side, pump-node straps in metal3 |
| transfer | 38.22 x 74.48 | 2846.6 | XM4L and XM4R side by side, common-centroid gate resistors, turn-off PMOS above |
| plate_driver | 127.32 x 51.35 | 6537.9 | final pull-up and pull-down rows from the centre line outwards in switching order, logic row, delay-line resistors and capacitors as equal units of each line |
| nonoverlap | 67.71 x 32.43 | 2195.8 | PH1 and PH2 strips mirrored about a shared VSS rail, the clock gate at the CLK and EN edge, both dead-time RCs as equal units side by side |
| flying_cap | 386.53 x 489.47 | 189194.8 | 11 columns of 15 cap_mim_m3_1 units of 30 um by 30 um, bottom plates filled into one metal3 sheet, top plates on a metal5 grid |

The plate driver brings PLATE out on a metal3 bar along its top edge and PU, PD, UP and UPB on metal3 at its left edge. The non-overlap generator takes CLK and EN on metal3 at its left edge and gives PH1 and PH2 at its right edge. The flying capacitor brings BOT out on a 10 um metal3 strap along its south edge, for the plate driver, and TOP on a 21.9 um metal5 strap along its east edge, for the booster and transfer stage. Its VSS is a p+ ring round the array, which is the node of the bottom plate's capacitance to substrate. The schematic gives VSS as a port with no device.

## 2 Design failures

Each failure met while the cells were drawn is listed with its cause and fix.

1. Magic's generators name each cell by a short hash of its parameters, and a second parameter set with the same hash is drawn into the first one's cell (a pfet_g5v0d10v5 of w 4.0 with nf 1 and one of w 8.0 with nf 2 share a name). LVS of the plate driver first found every port shorted to the substrate, and once all six cells were drawn in one Magic session, an NMOS of the non-overlap generator came out 0.355 um long and its DRC and LVS failed. Every generated device now goes through one procedure, kit_cell, which spells the width with more zeros until the name is free or holds the same device.
2. The non-overlap generator's first drawing shorted PH2 to its RC node, because a metal2 jog that only one RC unit needs was drawn for both. The jog is now drawn for that unit alone.
3. Drawn, the dead time grew from 2.60 ns to 3.26 ns at ss_cold in the block bench. Removing parasitics one group at a time gave the feedback nets 0.39 ns (their wire between strips and a Miller coupling to the NAND output), the NAND output 0.24 ns, the RC node 0.20 ns and the phase line 0.08 ns. Each feedback inverter was moved into the other strip, so that the net that crosses between strips is the MIM-loaded RC node, and the RC tracks were moved away from the phase tracks, which gave 3.18 ns with the edges 0.009 ns apart. The 3.18 ns delayed every plate edge, so the dead-time capacitors are now 7 um by 7 um, which gives 2.41 ns (doc/notes/bounce_window.md).
4. Magic's rules keep the MIM plane out of the metal plane order, so the metal4 over metal3 inside each unit is extracted as wiring capacitance from TOP to BOT, which does not exist (79 fF a unit at full contact coverage, 14.9 pF for the array). The MIM contact coverage is 25 % and metal5 covers the units only over the contact strips and in the gaps, which leaves 5.2 pF of wiring capacitance, of which about 3.8 pF is this artefact. The extracted capacitor therefore reads about 1.3 % high.
5. Metal3 over 3 um wide needs 0.4 um of space, and the plate driver's VDD rail stood 0.345 um from PLATE. The gaps are 0.5 um.
6. The plate driver's PLATE label at the left end of its bar put about 60 um of the 3 um bar in series in a resistance extraction, 0.8 ohm. The label sits on the centre line above the final rows.
7. The plate driver's and the non-overlap generator's procedures each defined a procedure track_via, with different arguments, and Tcl keeps the last one read. The plate driver's is track_via2.
8. The final pull-down read 60.0 ohm at ss_cold on a resistance extraction of the plate driver with a 12 um first segment, against 53.4 ohm with capacitance only and 53.3 ohm on the schematic. The extra 6.6 ohm is the diffusion contacts (185 ohm each on n+ in Magic's rules) and the strips, which the models leave out, and the metal straps add about 0.5 ohm. The figure moves with the finger count (67.7, 60.0, 59.1 and 58.5 ohm at 2, 4, 5 and 8 fingers of 38 um in Xdn4), and Xdn4 at 46 um read 51.65 ohm. With the first segment at 16 um (doc/notes/bounce_window.md) the pull-down reads 56.6 ohm and the pull-up 57.0 ohm. Widening Xdn4 changes the driver that both netlists share and so both bounces, so it is left to the work on the pull-down's last segments, and the row stands open in signoff/pending.
9. The enable bench's search for the clock gate's aperture judged the flop 10 ns after the falling CLK edge. Drawn, the flop took up to 10.03 ns to settle near its balance point at ss_cold and 2.5 V, so the CI run of commit 9d5c054 stopped there with the flop undecided and gave no EN-edge figure at ss_cold. The search now judges the flop 30 ns after the edge, well inside the half period that the gate gives it.
10. With all six cells extracted, the plates moved later and more slowly than on the schematics: at 2.5 V first motion was 3.7 ns after the clock edge against 2.9 ns (CI runs of commits 21aa347 and 9d5c054). The wiring on the delay-line and predriver nodes and the longer dead time caused it. Both netlists' bounce peaks moved to 10.3 ns to 11.3 ns after the clock edge, after the specification's 10 ns window, and the bounce ratio read 0.643 at ff_hot and 3.19 at ss and 85 C. The plate edges were moved earlier (doc/notes/bounce_window.md). First motion is now 3.2 ns at 2.5 V, and the bounce peaks lie 9.0 ns to 10.1 ns after the clock edge at the three corners.

## 3 Clock gate, drawn

The drawn clock gate takes EN to its output 2.57 ns after a falling CLK edge and 2.35 ns after a rising one at tt and 2.5 V, against 0.72 ns on the schematic (the enable bench's nominal clock-to-enq figures, `signoff sim signoff/kordo.toml enable --corner tt` on commit 9b9ea4a with the list of cells repaired, and the CI run of commit a8bff09). Its minimum devices now drive their own wiring. The output only has to settle within the half period after the falling edge, and the enable rows still hold, with the shortest phase at 97.36 ns and the reverse charge at 0.451 pC in that run. The same wiring, toggled by CLK, raises the standby current at 2.5 V from 0.08 uA to 0.12 uA on the schematic to 0.43 uA to 0.46 uA, of which 0.42 uA to 0.44 uA flows in the non-overlap generator (CI run of commit 9d5c054), still within the 1 uA row.
