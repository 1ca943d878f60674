# Substrate injection from the VOUT wells

## 1 Finding

Every p+ drain in a VOUT well is the emitter of a vertical PNP whose collector is the substrate. With the kit's PNP placed at each of them, a start-up at 1.7 V and 0.5 mA sends 1.20 nC into the substrate at tt and 1.39 nC at ss_cold, above the 1 nC allowed, and the real figure is about twice that (section 2). Most of it flows in the first edges of the clock, while VOUT is still below 1.3 V and the pump nodes precharge it through the drain-to-well diodes, with up to 194 pC on one edge. The charge expected from the UP hold (VOUT from 1.3 V to 2 VDD - 0.7 V) stays small, 80 pC to 92 pC over the whole of that range.

At 2 mA the drain diodes conduct. At 2.5 V the pump node passes VOUT by 0.71 V to 0.83 V and each edge sends about 5 pC to 6 pC into the substrate. At 1.7 V the doubler cannot carry 2 mA at all. VOUT collapses to 0.3 V to 0.6 V, the pump nodes dip below ground, and each edge sends 111 pC to 127 pC into the substrate. Both results meet the conditions for switching the transfer wells to the higher of pump node and VOUT. That is a change to the drawn transfer stage, which is not made yet. A schematic trial of it halves the start-up charge (section 6).

## 2 Method

Each PNP is the kit's sky130_fd_pr__pnp_05v5_W3p40L3p40 (combined/continuous/models_bjt.spice of the sky130A kit), with its emitter on the p+ drain node, its base on VOUT and its collector on the substrate, which is tied to VSS through a 0 V source that reads the substrate current. The drains, listed below, are those of the schematic. The multiplier gives the PNP the saturation current of the drain junction it stands for. That junction's current is found from the drain's ad and pd with the g5v0d10v5 PMOS junction parameters at 27 C (jss 2.148e-5 A/m2, jsws 4.02e-12 A/m) and divided by the 7.15e-18 A of one 3.4 um emitter. An emitter-area match (85.84 um2 over 11.56 um2, a multiplier of 7) would give the PNP under 2 % of the junction's current, because the PNP's current density is about 35 times lower than the drain diode's.

| Emitter node | Drains | ad (um2), pd (um) | Multiplier |
|--------------|--------|-------------------|-----------:|
| PUMPL, PUMPR | transfer PMOS M4L, M4R | 85.84, 596.6 | 593 |
| GL, GR | turn-off PMOS MAL, MAR | 14.5, 101.2 | 100 |
| LSL, LSR | level-shifter output PMOS | 3.48, 24.6 | 24 |
| Q, QB of each level shifter | level-shifter load PMOS | 2.9, 20.6 | 20 |

The PMOS models keep their own drain diodes, so each junction is present twice and the forward current splits about equally between the model's diode and the PNP's emitter. The substrate current printed is the PNP's collector current alone, so the junction's real substrate current is about twice the figure. The PNP also adds its junction capacitances on top of the models' own, about 5.9 pF from each pump node to VOUT and 22 pF from VOUT to the substrate in all. The former lowers VOUT (3.144 V at tt and 3.109 V at ss_cold against 3.165 V on the plain schematic at ss_cold) and slows the start-up, and the latter's displacement current as VOUT rises and ripples is counted with the substrate charge, about 70 pC over a start-up and a floor near 0.7 pC per edge in steady state.

The measurement (bench/records/substrate_charge.tcl) integrates only the current that leaves the collectors, over the half period after each clock edge, and reads VOUT at the edge. The decks are bench/records/substrate_startup.sp (the start-up bench, 13 us) and bench/records/substrate_steady.sp (the steady bench from the pumped state, 5 us, last microsecond measured, settled to 2 mV). Every block is a schematic, including the three drawn ones. All figures come from `make substrate` (`tclsh scripts/substrate.tcl`, with the loads of section 5 run as `onset_tt` and `onset_ss_cold`) on commits ca7c8e4 to 39ffcd2, whose circuits are those of 8dfc099. The target ends with an error, because two of its loads at 1.7 V do not settle (section 5).

## 3 Start-up

The table gives the start-up at 1.7 V and 0.5 mA. The total runs from t = 0, so it includes the charge of the supply ramp (about 0.22 nC at tt) before the clock starts.

| Corner | VOUT (V) | t_start (us) | Lowest pump voltage (V) | Peak substrate current (mA) | Largest charge per edge (pC) | VOUT at that edge (V) | Total charge (nC) |
|--------|---------:|-------------:|------------------------:|----------------------------:|-----------------------------:|----------------------:|------------------:|
| tt | 3.144 | 2.94 | -0.381 | 6.36 | 194.2 | 0.08 | 1.198 |
| ss_cold | 3.109 | 3.65 | -0.448 | 4.89 | 161.7 | 0.08 | 1.386 |

The table gives the charge per edge against VOUT during the ramp, at the first edge whose VOUT reaches each level.

| VOUT (V), tt | Charge (pC), tt | VOUT (V), ss_cold | Charge (pC), ss_cold |
|-------------:|----------------:|------------------:|---------------------:|
| 0.08 | 194.2 | 0.08 | 161.7 |
| 0.62 | 80.0 | 0.53 | 85.0 |
| 1.04 | 41.7 | 1.01 | 45.8 |
| 1.51 | 20.2 | 1.59 | 11.6 |
| 2.14 | 4.1 | 2.07 | 2.6 |
| 2.55 | 2.2 | 2.60 | 2.1 |
| 3.03 | 1.2 | 3.02 | 1.3 |
| 3.15 (settled) | 0.70 | 3.12 (settled) | 0.90 |

The pump nodes fall to -0.38 V and -0.45 V during start-up, so the booster's n+ drains also inject into the substrate. That injection is not in these figures.

## 4 Steady state at 2 mA

The table gives the steady runs at 2 mA. Pump over VOUT is the highest emitter-base voltage of the pump-node PNPs.

| Corner | VDD (V) | VOUT (V) | Pump over VOUT (V) | Lowest pump voltage (V) | Peak substrate current (mA) | Charge per edge (pC) |
|--------|--------:|---------:|-------------------:|------------------------:|----------------------------:|---------------------:|
| tt | 2.5 | 4.265 | 0.712 | 2.228 | 1.90 | 5.94 |
| ss_cold | 2.5 | 4.191 | 0.827 | 2.132 | 1.43 | 4.88 |
| tt | 1.7 | 0.559 | 0.740 | -0.152 | 5.49 | 111.0 |
| ss_cold | 1.7 | 0.286 | 0.851 | -0.361 | 4.54 | 126.8 |

At 1.7 V the collapse is not caused by the PNP. A copy of the steady deck without them (build/records/nopnp) had VOUT still falling through 1.56 V, by 91 mV in the last microsecond, at tt and 2 mA. As VOUT falls, the transfer devices lose the gate drive VOUT - VDD that turns them on, so their resistance rises and VOUT falls further.

## 5 Onset of conduction

The table gives lighter loads at 1.7 V. The 0.5 mA rows are the settled end of the start-up runs. A run that did not settle to 2 mV in the last microsecond gives no figure.

| Corner | VDD (V) | Load (mA) | VOUT (V) | Pump over VOUT (V) | Charge per edge (pC) |
|--------|--------:|----------:|---------:|-------------------:|---------------------:|
| tt | 1.7 | 0.5 | 3.144 | not printed | 0.70 |
| tt | 1.7 | 0.75 | 3.048 | 0.333 | 0.88 |
| tt | 1.7 | 1.0 | 2.942 | 0.432 | 1.03 |
| tt | 1.7 | 1.25 | 2.810 | 0.539 | 1.16 |
| tt | 1.7 | 1.5 | not settled, 2.54 V and falling 8.6 mV/us | | |
| ss_cold | 1.7 | 0.5 | 3.109 | not printed | 0.90 |
| ss_cold | 1.7 | 0.75 | 2.987 | 0.389 | 1.10 |
| ss_cold | 1.7 | 1.0 | 2.787 | 0.540 | 1.23 |
| ss_cold | 1.7 | 1.25 | not settled, 2.26 V and falling 44 mV/us | | |

The table gives the same at 2.5 V, with the 2 mA runs of section 4 beside them.

| Corner | Load (mA) | VOUT (V) | Pump over VOUT (V) | Charge per edge (pC) |
|--------|----------:|---------:|-------------------:|---------------------:|
| tt | 1.0 | 4.589 | 0.430 | 1.30 |
| tt | 1.5 | 4.435 | 0.603 | 1.73 |
| tt | 2.0 | 4.265 | 0.712 | 5.94 |
| ss_cold | 1.0 | 4.546 | 0.484 | 1.69 |
| ss_cold | 1.5 | 4.374 | 0.680 | 2.26 |
| ss_cold | 2.0 | 4.191 | 0.827 | 4.88 |

The charge per edge grows slowly from its displacement floor with no sharp knee up to the collapse, because at these loads the drain junctions pass microamperes at most (a diode of 4e-15 A carries about 5 uA at 0.54 V). Conduction is taken to start where the pump node passes VOUT by 0.5 V, which is about 1.15 mA at tt and 0.93 mA at ss_cold at 1.7 V, and about 1.2 mA at tt and 1.04 mA at ss_cold at 2.5 V. The substrate charge at 2.5 V rises clearly only between 1.5 mA and 2 mA. A maximum load rated below the onset is therefore 0.9 mA, set by ss_cold at 1.7 V. At 1.7 V the doubler stops regulating soon after (between 1.25 mA and 1.5 mA at tt and between 1.0 mA and 1.25 mA at ss_cold, with the PNP's added capacitance), so at 1.7 V the maximum load is set by the collapse as much as by the diodes.

## 6 Trial of switched transfer wells

The fallback gives each transfer PMOS its own well, switched to the higher of its pump node and VOUT by two cross-coupled PMOS (20 um each), so that a pump node above VOUT no longer forward-biases its drain junction. The turn-off PMOS and the gate resistors stay in the VOUT well. The trial is bench/records/switched_wells.patch, which `make substrate-wells` applies to a copy of the tree before it runs the start-up part of `make substrate`. The pump-node PNPs take the switched well as their base, and a PNP for the transfer sources and the switches' VOUT terminals (multiplier 670) is added in each switched well. Every block is a schematic. The table gives the start-up at 1.7 V and 0.5 mA against the runs of section 3.

| Corner | Wells | VOUT (V) | t_start (us) | Lowest pump voltage (V) | Largest charge per edge (pC) | Total charge (nC) |
|--------|-------|---------:|-------------:|------------------------:|-----------------------------:|------------------:|
| tt | at VOUT | 3.144 | 2.94 | -0.381 | 194.2 | 1.198 |
| tt | switched | 3.146 | 2.55 | -0.171 | 96.5 | 0.650 |
| ss_cold | at VOUT | 3.109 | 3.65 | -0.448 | 161.7 | 1.386 |
| ss_cold | switched | 3.105 | 3.26 | -0.275 | 78.1 | 0.677 |

The switched wells halve the printed substrate charge of a start-up and bring it under 1 nC at both corners, with VOUT unchanged within 4 mV. The remainder was not split by device. It includes about 0.22 nC from the supply ramp before the clock starts and the displacement current of the PNP capacitances, which section 2's factor of two does not apply to, and the turn-off PMOS drains, which stay in the VOUT well. With that factor applied to the rest, the real figure may still lie near 1 nC, so the trial shows the direction of the fix but not its margin. These figures come from the trial run on the tree of commit 06aed7f with the patch applied. The drawn transfer stage does not have the switched wells yet, so the product is unchanged and the item stays open in signoff/pending.

## 7 Not run

No run was made with the three drawn blocks extracted, because the PNP must reach the level shifters' inner nodes by name. No run covered the booster's n+ drains as lateral or vertical NPN emitters. The transfer wells were switched only in the schematic trial of section 6, not in the drawn transfer stage, and the trial ran no 2 mA steady case.
