# Plate lead and booster back-conduction

## 1 Finding

Both transfer devices are held off while the plates move, so the plate lead no longer sets the reverse charge. It sets the booster back-conduction instead. A rising plate that moves while the booster device on its own side is still on pushes charge back through that device into VDD, and that device turns off only once the falling pump node has dropped about a threshold below its top. The falling plate must therefore lead, by a time that grows with the plate edge. The lead row of signoff/kordo.toml holds the lead above the bound found here, at every corner and at VDD 1.7 V and 2.5 V.

## 2 Sweep

The sweep runs the real booster, transfer stage and level shifters with stand-in plate drivers (bench/blocks/lead_sweep.sp). Each final pull-up and pull-down is four 220 ohm switches, 55 ohm in all, that close one gap apart and open together, as the divided drivers do. The outgoing UP falls at the clock edge and the incoming UP rises 1.5 gaps after its plate starts. The rising plate starts a set time after the falling one, and the lead is measured at mid-swing, positive while the falling plate leads. Each table comes from `tclsh scripts/lead_sweep.tcl CORNER GAP START ...` at tt, ss_cold and ff_hot. The figures are per edge, worst edge of the last microsecond, at 0.5 mA, and come from schematics with stand-in plates, not from Kordo itself.

A first version of the bench drove the plates from linear 4 ns ramps through 40 ohm. It read 28.6 pC of back-conduction at a lead of 0.48 ns at tt, because a linear source also holds back the falling pump node, which floats while both transfer devices are off and which a single segment of the real driver moves quickly. The switch stand-in replaced it.

The table below gives the back-conduction in pC with a 1 ns gap (10 % to 90 % edges of 1.2 ns to 1.7 ns).

| Lead at 2.5 V (ns) | tt | ss_cold | ff_hot | Lead at 1.7 V (ns) | tt | ss_cold | ff_hot |
|---:|---:|---:|---:|---:|---:|---:|---:|
| about 0.0 | 11.60 | 10.87 | 12.37 | about -0.15 | 4.78 | 3.65 | 5.60 |
| 0.18 to 0.28 | 5.27 | 4.56 | 6.02 | about 0.0 | 1.22 | 0.70 | 1.82 |
| 0.21 to 0.31 | 2.81 | 2.13 | 3.55 | 0.18 to 0.19 | 0.63 | 0.44 | 0.89 |
| 0.42 to 0.43 | 1.58 | 1.24 | 2.04 | 0.42 to 0.45 | 0.49 | 0.42 | 0.65 |
| 0.68 to 0.69 | 1.14 | 0.89 | 1.43 | 0.69 to 0.71 | 0.47 | 0.42 | 0.55 |
| 0.93 | 0.90 | 0.74 | 1.12 | 0.94 to 0.96 | 0.47 | 0.43 | 0.52 |
| 1.42 | 0.78 | 0.72 | 0.87 | 1.43 to 1.45 | 0.48 | 0.45 | 0.53 |

The table below gives the same with a 2 ns gap (edges of 1.3 ns to 2.1 ns, near those of the divided driver at 2.5 V).

| Lead at 2.5 V (ns) | tt | ss_cold | ff_hot | Lead at 1.7 V (ns) | tt | ss_cold | ff_hot |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.18 to 0.29 | 5.58 | 4.83 | 6.37 | about 0.0 | 1.42 | 0.83 | 2.06 |
| 0.42 | 2.44 | 2.09 | 2.91 | 0.42 to 0.45 | 0.81 | 0.54 | 1.12 |
| 0.92 | 1.74 | 1.42 | 2.06 | 0.93 to 0.95 | 0.55 | 0.46 | 0.75 |
| 1.41 to 1.42 | 1.00 | 0.80 | 1.26 | 1.42 to 1.44 | 0.49 | 0.45 | 0.56 |
| 1.90 to 1.91 | 0.78 | 0.73 | 0.90 | 1.91 to 1.94 | 0.49 | 0.45 | 0.53 |
| 2.87 to 2.89 | 0.77 | 0.72 | 0.84 | 2.88 to 2.92 | 0.49 | 0.45 | 0.53 |

The table below gives the same with a 3 ns gap at tt and ff_hot, where the falling edge stretches to 2.5 ns.

| Lead at 2.5 V (ns) | tt | ff_hot | Lead at 1.7 V (ns) | tt | ff_hot |
|---:|---:|---:|---:|---:|---:|
| 0.42 to 0.43 | 2.43 | 2.89 | 0.42 to 0.43 | 0.82 | 1.12 |
| 0.92 | 1.79 | 2.13 | 0.93 to 0.94 | 0.63 | 0.86 |
| 1.41 | 1.36 | 1.68 | 1.42 to 1.43 | 0.54 | 0.69 |
| 1.89 to 1.90 | 1.10 | 1.36 | | | |
| 2.87 | 0.77 | 0.84 | | | |

The reverse charge of the pair stays between 0.11 pC and 0.15 pC at every point, whatever the lead, because both turn-off PMOS hold their gates at VOUT across the plate edges.

## 3 Bound

The bound is the least lead at which the back-conduction is 2 pC per edge or less at every corner. At 5 MHz that is 20 uA of supply current, a small part of the 0.5 mA idle budget. It scales with the edge: about 0.45 ns with 1 ns gaps, about 1.0 ns with 2 ns gaps and about 1.1 ns with 3 ns gaps at 2.5 V, set by ff_hot, and under 0.5 ns at 1.7 V, where the booster device turns off after a smaller fall. The plate_lead row holds the lead at 1.2 ns or more at every corner and at both supplies.

The divided drivers lead by 1.41 ns to 1.45 ns at 2.5 V (section 4). Their falling edge is slower than the stand-in's at ff_hot (3.1 ns), so the whole circuit reads 2.26 pC of back-conduction there, a little above the 2 pC that set the bound. It costs about 3 uA of supply current against the stand-in's figure. Leads beyond about twice the bound buy nothing, since the back-conduction settles near 0.8 pC at 2.5 V and 0.5 pC at 1.7 V, the charge that the pump-node parasitics and the booster gates take from VDD in any case.

## 4 Whole circuit

The table below gives the lead and back-conduction of the whole doubler with the divided drivers, from the steady bench (`signoff sim signoff/kordo.toml steady --corner CORNER`, schematic plate drivers, extracted booster, level shifter and transfer stage). The figures at 1.7 V are at the corner's process and temperature.

| Corner | Lead at 2.5 V (ns) | Back-conduction at 2.5 V (pC) | Lead at 1.7 V (ns) |
|--------|-------------------:|------------------------------:|-------------------:|
| tt | 1.45 | 1.54 | see the sign-off run |
| ss_cold | 1.41 | 1.17 | 3.49 |
| ff_hot | 1.45 | 2.26 | 2.37 |

