# Supply bounce against the conventional doubler

## 1 Finding

The bounce ratio is 0.742 at tt (Kordo 26.4 mV, conventional 35.6 mV), against the 0.6 of the bounce_ratio row, and 0.80 at ss_cold and 0.95 at ff_hot (stretch row). The eight mismatch samples at tt read 0.733 to 0.743. These are schematic figures from `signoff run signoff/kordo.toml` with the circuit as committed. In both netlists the largest deviation of die VDD lies inside the 10 ns window, so the windowed and whole-cycle bounces are equal.

## 2 Cause

Each plate edge draws its charge from die VDD in both netlists: the bottom plate, the pump node parasitics and, largest, the booster back-conduction while the rising pump node fights the booster device that the other pump node still holds on (about 20 pC an edge at 0.5 mA, see doc/notes/lead_window.md). The gate resistor only slows the turn-on of the incoming transfer device, a current of a few milliamperes that is a small part of the edge. Kordo adds one source of its own: each level shifter edge, at the start of the dead time, kicks the gate charge of the turn-off PMOS into both pump nodes, and the booster refills the node pulled below VDD from die VDD.

## 3 Attempts

Each attempt was run with `signoff sim signoff/kordo.toml bounce --corner tt --samples 0` on a copy of the circuit, schematic figures. Attempts 1 to 3 used two drafts of the plate driver, named in the table; the last row repeats the MA choice with the committed plate driver.

| Attempt | Change | Ratio | Reverse charge (tt) | Idle current |
|---------|--------|------:|--------------------:|-------------:|
| 1 | RG from 7.0 kohm to 10.4 kohm, tau_on near 10 ns, MA at 420 um | 1.080 to 1.079 | not run | not run |
| 2 | MA width 420, 140, 80, 40 um (first draft of the plate driver) | 1.080, 0.960, 0.881, 0.708 | 6.9, 7.4, 8.1, 9.4 pC | 0.666, 0.647, 0.655, 0.685 mA |
| 2 | MA width 20 um (second draft) | 0.590 | 11.9 pC | 0.716 mA |
| 3 | level shifter output inverter from 12/6 um to 3/1.5 um, slower MA gate edges, MA 40 um (second draft) | 0.697 to 0.688 | not run | not run |
| check | MA width 40 and 20 um (committed plate driver) | 0.742, 0.726 | 8.88, 11.07 pC | 0.666, 0.720 mA |

Attempt 1 shows that tau_on does not move the bounce at this load. Attempt 2 shows that the turn-off PMOS sets it through its gate charge. With the second draft of the plate driver, 20 um met 0.6, but the outgoing transfer device then turns off late, so the reverse charge rose to 11.9 pC at tt, the idle current to 0.716 mA and the efficiency fell to 61.2 %. With the committed plate driver, whose edges are faster, 20 um gives only 0.726 for the same losses (11.07 pC, 0.720 mA, 61.1 %), so the committed stage keeps MA at 40 um, with a ratio of 0.742. Attempt 3 is too small to pay for the later MA edge at ss_cold.

## 4 Next steps

The gate-slope lever on the plate pull-up is closed, because both netlists must share one plate driver. The remaining levers are the turn-off network, which also decides the reverse charge, and less shared charge per edge. They are to be reviewed together with the reverse charge finding before any is built.
