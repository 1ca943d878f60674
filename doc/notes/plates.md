# Kordo non-overlap generator and plate drivers

## 1 Design

The non-overlap generator is a cross-coupled NAND pair on VDD. PH1 is the AND of the clock and a delayed complement of PH2, and PH2 the AND of the inverted clock and a delayed complement of PH1. Each phase output drives a res_high_po resistor (0.35 um by 2.5 um) into a 7 um by 7 um MIM capacitor directly, and one inverter returns the delayed complement to the other NAND, so only three gates lie in the dead-time loop. The dead time t_d must be at least the time from the falling phase to the outgoing transfer gate within 0.1 V of VOUT (UPB rise, level shifter, turn-off PMOS) at ss_cold, plus 0.5 ns.

Each final device of the plate driver is divided into four segments. A delay line of three stages, each a res_high_po resistor (0.35 um by 8 um, about 8.5 kohm) into a MIM capacitor followed by one inverter, reaches the segments one after another, about 1.7 ns apart on the pull-up line (6.5 um units) and 1.8 ns apart on the pull-down line (7 um units) as drawn, at tt and 2.5 V. Each pull-up segment is driven by a NAND of the buffered PU and its tap, and each pull-down segment by a NOR of the inverted PD and its inverted tap, so all segments of one side turn off together as soon as PU or PD falls. The driver has no gate resistor, because the conventional netlist shares it.

The first segments are small, so that the plate is moved by a few milliamperes of saturation current and the supply current rises in steps. The rising plate cannot move while the booster device on its own side is on, so it starts only once the falling pump node has dropped by about one threshold. This sets the lead, which therefore follows the falling pump node rather than a fixed delay. A res_high_po resistor in series with the PMOS that lifts the buffered PU slows the pull-up's start, which keeps the lead above 1.2 ns at fs, where the pull-down NMOS is the weak device (doc/notes/lead_fs.md).

The conventional doubler's plates barely move until the last segments turn on, because its outgoing transfer device still holds the falling pump node near VOUT. Its edge follows the last pull-up segment by about 1 ns, and that segment must turn on by about 9 ns after the clock edge at ss and 85 C for its bounce to fall inside the 10 ns window. The pull-up line is therefore the faster of the two, and a wide first pull-down segment, driven by a wide inverter, starts the falling plate early, so that Kordo's rising plate is released about 2.6 ns before its last segment turns on and keeps a ramp of about 3 ns (doc/notes/bounce_window.md).

UP is a latch, set once PU is high and the plate has passed a sense threshold skewed high, and cleared when PU falls. UPB is a NAND of PU and UP. It rises one gate after PU falls, so the break starts at once, and it falls only after UP has risen, so the level shifter never has one internal node floating while its input falls.

## 2 Sizes

The table lists the segment widths (L = 0.5 um) and the reason for each.

| Device | Segments (um) | Reason |
|--------|---------------|--------|
| pull-up PMOS | 8, 16, 40, 246 | small first steps set the ramp current, the last one completes 53 ohm at ss_cold |
| pull-down NMOS | 16, 8, 12, 38 | a strong first step moves the falling pump node early and releases the rising plate, 56.6 ohm in all at ss_cold drawn |
| pull-down gate inverter (pdb) | 8 and 16 | drives 74 um of segment gates and the line, so the falling plate starts early |
| pull-up turn-off, Xpfn and Xgp4pa | 8 and 24 | every pull-up segment off about 0.5 ns before the first pull-down segment turns on at 2.5 V |
| delay stage | 8.5 kohm, 85 fF (pull-up) and 98 fF (pull-down) | about 1.7 ns and 1.8 ns a step drawn at tt and 2.5 V |
| pull-up start resistor | 0.9 kohm into the segment gates and the line | lead 2.33 ns or more at 2.5 V at the three corners |
| dead-time RC | 2.7 kohm, 98 fF | t_d 2.41 ns at ss_cold drawn against 1.81 ns + 0.5 ns needed |

## 3 Figures

The figures of this section and the next come from the driver before the pull-up start resistor and before the cells were drawn. The README and doc/notes/bounce_window.md give the present ones.

The table gives schematic figures from `signoff sim signoff/kordo.toml steady --corner C --at vdd=V` at 0.5 mA (idle current at no load), `signoff sim signoff/kordo.toml bounce --corner C --samples 0`, `signoff sim signoff/kordo.toml startup --corner ss_cold` and `tclsh scripts/blockbench.tcl plate_ron C`. t_d and the break time come from the block bench plates and a copy of the steady bench that measures them.

| Figure | tt | ss_cold | ff_hot |
|--------|---:|--------:|-------:|
| bounce ratio, windowed and whole cycle, 2.5 V | 0.414 | 0.423 | 0.433 |
| Kordo bounce, peak after the edge (mV, ns) | 20.3, 8.33 | 26.0, 8.01 | 15.9, 8.50 |
| conventional bounce, peak after the edge (mV, ns) | 49.0, 7.58 | 61.4, 7.21 | 36.7, 7.87 |
| reverse charge, 2.5 V (pC) | 0.115 | 0.128 | 0.102 |
| back-conduction, 2.5 V (pC) | 1.54 | 1.17 | 2.26 |
| idle current, 2.5 V (mA) | 0.289 | 0.274 | 0.307 |
| efficiency, 2.5 V (%) | 75.2 | 75.8 | 74.4 |
| lead, 2.5 V and 1.7 V (ns) | 1.45 | 1.41, 3.49 | 1.45, 2.37 |
| rising and falling ramp, 2.5 V (ns) | 2.41, 2.94 | 2.37, 2.72 | 2.40, 3.09 |
| first motion, 2.5 V (ns) | 2.92 | 2.85 | 2.95 |
| rising plate at 90 %, 2.5 V and 1.7 V (ns) | 7.11 | 6.86, 14.7 | 7.26, 11.9 |
| largest device voltage, 2.5 V, no load (V) | 5.04 | 5.13 | 5.02 |
| final PMOS and NMOS on-resistance (ohm) | 36.9, 46.1 | 53.5, 53.3 | 31.4, 43.7 |
| VOUT at 1.7 V (V), start-up (us) | | 3.165, 2.65 | |
| t_d at the corner supply (ns) | 1.67 | 2.73 | 1.36 |

## 4 Limits not met

On that driver the plate ramps were 2.2 ns to 3.1 ns at 2.5 V against 4 ns to 6 ns. The rising plate is held by its booster device until the falling pump node has dropped by about 40 % of its swing, so a 4 ns rise that ends within 7.5 ns of the clock edge would need the falling plate to release it by 3.5 ns. First motion is 2.9 ns against about 2 ns (3 ns at most). At ss_cold and 1.7 V the rising plate ends 14.7 ns after the clock edge against 10 ns, because every gate of the delay line and the small segments have little overdrive there and each delay step stretches to 2.5 ns. The margin of t_d over the break time is 0.92 ns at ss_cold, but only about 0.45 ns at tt and ff_hot, where no budget is set.

## 5 Design notes

A first delay line had three inversions a stage, so every tap was inverted and the segments turned on out of order. Two inversions a stage fixed the order.

With segments of 12, 28, 70 and 200 um and a 1 um predriver on the first pull-down segment, the falling plate barely moved before the big segments turned on, and both edges took under 1 ns.

Weak pull-up segments of 4, 8 and 24 um left the rising plate at mid-swing when the 274 um segment turned on. The lead grew to 2.3 ns and the bounce to 27.2 mV (ratio 0.543).

A driver with UPB taken directly from the latch gate let UPB fall before UP rose, and the level shifter's Q node was coupled to -0.56 V, 5.52 V across the shifter at ss_cold and no load. The NAND of PU and UP fixed the order (5.13 V).

A delay line of two gates a stage with an inverter into each resistor met the bounce goal best (ratio 0.325 at tt) but its rising plate ended 7.52 ns after the clock edge. One gate a stage brought that to 7.11 ns at a ratio of 0.414.
