# Bounce peaks after the window at ss and 85 C

## 1 Failure

With every cell drawn (commit 4123e00), the bounce ratio at ss, 85 C, high resistance and low capacitance, 2.5 V and 0.5 mA read 3.19 against the stretch bound of 0.6, and 0.375 over the whole cycle (row bounce_ratio_ss_hot of bench/records/crossings.toml, `signoff sim bench/records/crossings.toml bounce --corner ss_hot`). The conventional doubler's largest deviation of die VDD came 11.3 ns after the clock edge, after the 10 ns window of the Kordo specification, section 5, so its windowed figure held only the 4.7 mV before its plates moved. The same cause gave 0.643 at ff_hot, where both peaks fell just after the window.

## 2 Cause

Both netlists share the plate driver, but in the conventional doubler the outgoing transfer PMOS still conducts from VOUT into the falling pump node, and the booster device on the rising side still holds its pump node at VDD. Neither plate moves far until the last segments turn on, and the conventional doubler's edge follows the last pull-up segment by about 1 ns. Kordo's break frees the falling pump node, so its plates move on the first segments. Drawn, the wiring of the delay lines and a dead time of 3.18 ns at ss_cold (2.60 ns on the schematic) put the last pull-up segment 10.3 ns after the clock edge at ss and 85 C and 9.3 ns at tt.

## 3 Attempts

Each trial was drawn by layout/core.tcl, extracted as kordo simulates it, and run at 2.5 V and 0.5 mA in the bounce bench's deck as `signoff sim bench/records/crossings.toml bounce` writes it for each corner, with the trial's extracted cells in place of the product's. A trial that met 0.6 but made a listed figure of signoff/pending worse by more than a tenth was left out. The ramps are Kordo's plates from 10 % to 90 %, against 3.19 ns rising and 3.59 ns falling at the locked corners before.

| Attempt | Change | Ratio at tt, ss_hot, ff_hot | Conventional peak at ss_hot | Reason it was left out |
|---------|--------|-----------------------------|----------------------------:|------------------------|
| 1 | MIM units of both delay lines 5 um instead of 7 um | 0.504, 0.475, 0.676 | 9.34 ns | rising ramp 2.11 ns to 2.20 ns; ff_hot ratio 0.676 against 0.643 |
| 2 | pull-up units 5 um, pull-down units 6 um, pull-up start resistor 4.5 um | 0.454, 0.510, 0.543 | 9.75 ns | rising ramp 2.18 ns to 2.25 ns; back-conduction at ff_hot and 0.5 mA 2.11 pC against 1.78 pC |
| 3 | dead-time capacitors 8 um, first pull-down segment 24 um, pull-up units 6 um | 0.346, 0.325, not run | 10.07 ns | falling ramp 2.47 ns at tt against 3.82 ns |

Shorter delay-line resistors alone (4 um to 6 um instead of 8 um) moved the conventional doubler's peak at ss_hot only to 10.02 ns to 10.77 ns, and a shorter dead time alone to 11.02 ns. In every trial the conventional doubler's peak followed the last pull-up segment, while Kordo's rising ramp ended with it, so a faster pull-up line alone shortens that ramp.

## 4 Fix

Every plate edge is moved earlier while the ramps keep their length. The falling plate starts earlier and moves faster at first, so the falling pump node releases the rising plate sooner, and the pull-up line is only slightly faster. The table lists the changes.

| Change | Before | Now |
|--------|-------:|----:|
| dead-time MIM capacitor of the non-overlap generator | 10 um | 7 um |
| inverter driving the pull-down segment gates (pdb), NMOS and PMOS | 4 um, 8 um | 8 um, 16 um |
| first pull-down segment Xdn1 | 12 um | 16 um |
| MIM units of the pull-up delay line | 7 um | 6.5 um |
| NMOS lowering puf (Xpfn) and PMOS turning the last pull-up segment off (Xgp4pa) | 4 um, 12 um | 8 um, 24 um |
| pull-up start resistor XpfR | 3 um | 1 um |

The first four changes, with the start resistor at 1.5 um (commit eb7644f), brought the first pull-down segment on while the last pull-up segment was still turning off. Its gate was still more than 0.4 V below VDD when the first pull-down gate passed 0.4 V, by 0.15 ns to 0.27 ns at 2.5 V on the drawn driver, and by up to 0.52 ns on the schematic block bench at the crossings. The wider Xpfn and Xgp4pa turn the pull-up off faster, and the shorter start resistor makes up for the larger load on puf. Every pull-up segment is now off 0.46 ns to 0.49 ns before the first pull-down segment turns on at 2.5 V on the drawn driver, and 0.34 ns to 0.81 ns on the block bench at the crossings.

The table compares the circuit of commit 4123e00 (CI run of commit 682ebb0, whose circuits are the same) with the product (`signoff run signoff/kordo.toml` on the circuits of commit 40911d8, and `make crossings` on the same circuits for ss_hot). All figures are at 2.5 V and 0.5 mA unless stated, with every cell extracted.

| Figure | Before | Now |
|--------|-------:|----:|
| bounce ratio at ss_hot, windowed and whole cycle | 3.19, 0.375 | 0.318, 0.422 |
| conventional doubler at ss_hot, within the window and whole cycle | 4.7, 44.6 mV | 46.7, 48.4 mV |
| bounce ratio at tt, ss_cold and ff_hot | 0.378, 0.377, 0.643 | 0.426, 0.396, 0.489 |
| whole-cycle bounce ratio at tt | 0.476 | 0.427 |
| Kordo's bounce at tt, windowed and whole cycle | 16.6, 23.8 mV | 20.9, 20.9 mV |
| shortest rising and falling ramp over the three corners | 3.19, 3.59 ns | 2.97, 3.01 ns |
| lowest plate lead | 2.298 ns | 2.329 ns |
| dead time at ss_cold (row at least 2.31 ns) | 3.18 ns | 2.41 ns |
| VOUT at ss_cold and 1.7 V | 3.149 V | 3.152 V |
| rising plate at 90 % at ss_cold and 1.7 V | 20.2 ns | 18.4 ns |
| booster back-conduction at ff_hot, no load | 3.46 pC | 2.92 pC |
| no-load input current at tt | 0.349 mA | 0.345 mA |
| final pull-down at ss_cold, resistance extraction | 60.0 ohm | 56.6 ohm |

Kordo's windowed bounce at tt rose, because its own largest deviation, 10.8 ns after the edge before, now lies inside the window. At ss_hot the conventional doubler's largest deviation comes 10.06 ns after the clock edge, just after the window, but its swing inside the window is 46.7 mV of the 48.4 mV, so the ratio keeps a wide margin to 0.6.
