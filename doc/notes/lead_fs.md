# Plate lead at the fs crossings

## 1 Finding

At the kit's fs corner the pull-down NMOS is the weak device, so the falling plate moves late while the pull-up PMOS lifts the rising plate early. In release 1 the plate lead at mid-swing fell to 1.13 ns at fs and -40 C and 1.17 ns at fs and 27 C, both at 2.5 V, against the plate_lead row's 1.2 ns (doc/notes/crossings.md). The plan closed this with a detector on the falling plate that holds the rising plate's pull-up until the falling plate has passed mid-swing. That detector was built and met the lead everywhere, but it broke the specification's bounce row, so the product instead slows the start of the pull-up by a fixed delay, with a resistor now 1 um long. The lead reads 2.04 ns at fs and -40 C and 2.15 ns at fs at 2.5 V (`make crossings` on commit 40911d8, every cell extracted), and every row of the specification stays met.

## 2 Cause of the detector's failure

The detector is an inverter on the opposite plate, and a NAND of it and PU starts the pull-up. Both netlists share the plate driver, so the conventional doubler gets the detector too. Its falling plate is slow, because its outgoing transfer device still holds the pump node near VOUT and the pull-down has to move the whole flying capacitor. Its rising plate therefore starts 3.3 ns to 3.6 ns after its falling plate, where it started together with it before, and its largest deviation of die VDD moves from 7.6 ns to between 15.8 ns and 21.0 ns after the clock edge. Inside the 10 ns window of the Kordo specification, section 5, the conventional doubler then reads only 4.4 mV to 5.1 mV, and the bounce_ratio row reads 3.96 at tt (3.14 to 4.87 over the corners) against 0.6. The whole-cycle ratio was 0.553.

The table gives the detector's figures from `signoff run signoff/kordo.toml` on the detector driver (commit ad8f600, kept in the history by a merge that takes none of its changes), with the level shifter, booster and transfer stage extracted.

| Figure | tt | ss_cold | ff_hot |
|--------|---:|--------:|-------:|
| lead at 2.5 V (ns) | 2.68 | 2.68 | 2.65 |
| lead at 1.7 V (ns) | 5.89 | 7.11 | 4.96 |
| rising plate at 90 %, 1.7 V (ns) | 16.6 | 18.7 | 14.9 |
| bounce ratio, windowed | 3.96 | 4.87 | 3.14 |
| bounce ratio, whole cycle | 0.553 | 0.779 | 0.430 |

VOUT at ss_cold fell from 3.160 V to 3.151 V, and the lead at fs and fs_cold rose to 2.51 ns and 2.33 ns at 2.5 V.

## 3 Attempts with the detector

Three forms of the detector driver were tried, each at tt and 2.5 V with the steady and bounce benches, drawn blocks extracted.

| Attempt | Change | Result |
|---------|--------|--------|
| 1 | delay line run from PU as before, every pull-up segment also gated by the detector | three segments turned on together when the detector fired, the rising ramp fell from 2.3 ns to 1.09 ns and Kordo's own bounce rose to 48.4 mV |
| 2 | delay line started by the detector, first segment 8 um alone | lead 4.31 ns, rising plate ending 10.35 ns after the edge, VOUT at ss_cold and 1.7 V down 13 mV |
| 3 | first two segments (24 um and 16 um) on at the start, two delay stages after | lead 2.68 ns and VOUT 3.151 V at ss_cold as in section 2, but bounce_ratio 3.96 |

Further trials on the third form changed the gate drivers of the last segments and the first segment's size. Kordo's bounce moved between 14 mV and 29 mV, but the conventional doubler's windowed figure stayed near 4.7 mV, because its peak stayed after the window. A trial with the detector disabled in the conventional netlist alone kept its peak inside the window but read 21 mV to 29 mV for it, and that netlist would no longer be identical to Kordo's, as the specification requires. No trial met the bounce row.

## 4 Fix

A res_high_po resistor (0.35 um by 3 um, about 2.8 kohm) in series with the PMOS that lifts puf slows the pull-up's start and the launch of its delay line, and leaves its turn-off as fast as before. The falling plate then leads by about 0.4 ns more at every corner. The pull-up still starts only after the falling pump node has released its booster device, as in release 1, so the lead keeps following the falling pump node, with a fixed margin on top. A trial copy with 6 um read 2.06 ns at fs_cold and a bounce ratio of 0.490 at tt, but put Kordo's peak at 9.49 ns, close to the end of the window, so 3 um was kept. The resistor was later shortened to 1 um, when a wider first pull-down segment and its wider inverter started the falling plate earlier (doc/notes/bounce_window.md).

The table gives the figures with the resistor, from `signoff run signoff/kordo.toml` on commit 1353e25 (level shifter, booster and transfer stage extracted) and from `make crossings` on the same commit for the fs crossings. Release 1 figures are from the README of that release.

| Figure | Now | Release 1 | Limit |
|--------|----:|----------:|------:|
| lead at 2.5 V, tt, ss_cold, ff_hot (ns) | 1.889, 1.873, 1.860 | 1.443, 1.405, 1.445 | at least 1.2 |
| lead at 2.5 V, fs and fs_cold (ns) | 1.684, 1.637 | 1.17, 1.13 | at least 1.2 |
| bounce ratio at tt, windowed and whole cycle | 0.502 | 0.450 | at most 0.6 |
| bounce ratio over the corners (stretch) | 0.496 to 0.534 | 0.450 to 0.467 | at most 0.6 |
| VOUT at ss_cold, 1.7 V (V) | 3.158 | 3.160 | at least 3.1 |
| back-conduction at ff_hot, 2.5 V, 0.5 mA (pC) | 1.45 | 2.39 | |

The bounce ratio rises from 0.450 to 0.502 because Kordo's bounce rises from 21.8 mV to 24.1 mV while the conventional doubler's stays near 48 mV.

The resistor sits between VDD and VSS, and the booster was widened without a new device, so no new device has a terminal on VOUT or on a pump node, and the device_voltage row keeps its devices.
