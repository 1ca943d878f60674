# Plate lead and reverse charge

## 1 Finding

The reverse charge of the transfer pair is set by the plate lead delta in proportion to the plate edge, not by delta alone. With ideal 1 ns plate ramps at VDD 2.5 V and 0.5 mA, the 2 pC limit needs a lead of about 0.45 ns at tt, 0.35 ns at ss_cold and 0.55 ns at ff_hot. The planned window of 0.1 ns to 0.4 ns therefore does not close at tt and ff_hot with 1 ns edges. Every 0.1 ns of lead costs about 2.5 pC an edge of booster back-conduction, so the lead cannot simply be raised.

## 2 Cause

At the PH1 edge the outgoing device M4R conducts from VOUT into PUMPR as soon as PUMPR falls below VOUT, which takes only the ripple (about 0.1 V to 0.2 V) of its fall. M4R stops only when its gate, which follows PUMPL through MAR, has risen to VOUT - |VTP|, which takes VDD - ripple - |VTP| (about 1.3 V at 2.5 V) of the rise. With linear edges of duration t_r the lead must therefore exceed about t_r (VDD - 2 ripple - |VTP|) / VDD, which is 0.4 to 0.45 t_r at 2.5 V and much less at 1.7 V. The charge falls faster than linearly with the lead, because both the overlap time and the voltage across M4R shrink.

## 3 Sweep

The sweep holds the real booster, transfer stage and level shifters, with ideal plate ramps through 40 ohm in place of the plate drivers (bench/blocks/lead_sweep.sp, run by `tclsh scripts/blockbench.tcl lead_sweep CORNER delta=Dn vdd=2.5`, then bench/edge_charge.tcl on its pins.txt). The table gives the reverse charge of the pair and the booster back-conduction per edge, worst edge of the last microsecond, in pC. These are schematic figures with stand-in plates, not figures of Kordo itself.

| delta (ns) | tt reverse | tt back | ss_cold reverse | ss_cold back | ff_hot reverse | ff_hot back |
|-----------:|-----------:|--------:|----------------:|-------------:|---------------:|------------:|
| -0.4       | 12.37      | 1.80    | 10.87           | 1.12         | 14.06          | 2.74        |
| -0.2       | 8.87       | 3.86    | 7.62            | 2.95         | 10.28          | 5.00        |
| 0.0        | 6.04       | 7.13    | 5.06            | 6.07         | 7.18           | 8.36        |
| 0.1        | 4.88       | 9.28    | 4.02            | 8.18         | 5.89           | 10.50       |
| 0.2        | 3.88       | 11.69   | 3.13            | 10.60        | 4.77           | 12.88       |
| 0.3        | 3.01       | 14.32   | 2.37            | 13.25        | 3.78           | 15.45       |
| 0.4        | 2.27       | 17.08   | 1.72            | 16.06        | 2.92           | 18.16       |
| 0.5        | 1.64       | 19.94   | 1.18            | 18.98        | 2.21           | 21.00       |
| 0.6        | 1.13       | 22.89   | 0.76            | 21.96        | 1.63           | 23.93       |
| 0.8        | 0.49       | 28.99   | 0.27            | 28.03        | 0.89           | 30.05       |

At tt with 0.5 ns ramps the same sweep gives 3.85 pC at a lead of 0 ns, 1.60 pC at 0.2 ns and 0.97 pC at 0.3 ns, with 9.5 pC and 12.4 pC of back-conduction. With 2 ns ramps it gives 5.97 pC at 0.4 ns and 3.27 pC at 0.8 ns. The needed lead scales with the edge, as section 2 predicts.

## 4 Whole circuit

In the whole doubler the plate drivers give a lead of 0.135 ns to 0.161 ns at the three corners (VDD 2.5 V, `signoff run signoff/kordo.toml`, steady bench). The rising pump node cannot move while the booster device that the falling node gates is still on, so the lead barely helps. The pair then returns 7.06 pC at ss_cold, 8.88 pC at tt and 10.76 pC at ff_hot an edge, and the booster back-conducts 15.9 pC, 19.8 pC and 24.3 pC. At no load at tt the figures are 14.6 pC and 30.5 pC, and they take most of the 0.666 mA idle current. With a draft of the plate driver that gave 0.663 mA, the plate drivers drew 0.618 mA of it (the back-conduction is charged through them), the booster 0.030 mA net and the non-overlap generator 0.015 mA, and the level shifters took 0.030 mA from VOUT.

## 5 Consequence

A falling plate that leads is never acceptable (8.9 pC at -0.2 ns, tt). The reverse charge row can be met with a lead near 0.3 ns only if the plate edges are near 0.5 ns at 2.5 V, which raises the shared charge rate of every edge and works against the bounce row. The alternatives are a lead of 0.5 ns to 0.6 ns with 1 ns edges, paid for in back-conduction and idle current, or a change to the turn-off network, which needs a review before it is built.
