# Supply bounce against the conventional doubler

## 1 Finding

With the segmented plate drivers the bounce ratio is 0.414 at tt and 2.5 V (Kordo 20.3 mV, conventional 49.0 mV), 0.423 at ss_cold and 0.433 at ff_hot, windowed and over the whole cycle alike, with both peaks inside the 10 ns window. These are schematic figures from `signoff sim signoff/kordo.toml bounce --corner C --samples 0`, with every block as a schematic. In `signoff run signoff/kordo.toml` on commit a174e81, with the level shifter, booster and transfer stage extracted, the ratio is 0.450 at tt, 0.450 at ss_cold and 0.467 at ff_hot, and the eight mismatch samples at tt read 0.446 to 0.457.

The conventional doubler's bounce rose from 35.3 mV with the first plate drivers to 49.0 mV with the shared segmented driver, because its lead is now slightly negative (-0.08 ns) and its shoot-through lasts through the longer edges. Against its lowest recorded value, 35.3 mV, Kordo's ratio is 0.57. The sweep of the conventional doubler over rising edge time and lead has not been run.

## 2 Attempts

Each attempt was run at tt and 2.5 V with the bounce and steady benches, schematic figures.

| Attempt | Change | Ratio | Kordo, peak (mV, ns) | Conventional, peak (mV, ns) | Reverse charge (pC) | Idle current (mA) | VOUT at ss_cold (V) |
|---------|--------|------:|------:|------:|------:|------:|------:|
| 1 | first plate drivers, 0.7 ns edges | 1.650 | 58.2, 4.49 | 35.3, 4.89 | 0.127 | 0.315 | 3.172 |
| 2 | four segments 6/14/40/250 and 8/8/14/40 um, two gates a delay stage | 0.309 | 15.6, 8.85 | 50.6, 8.09 | 0.116 | 0.303 | not run |
| 3 | weak pull-up segments 4/8/24/274 um | 0.543 | 27.2, 9.23 | 50.1, 8.31 | 0.118 | not run | not run |
| 4 | pull-up 8/16/40/246 um, pull-down 12/8/12/38 um | 0.325 | 16.7, 8.68 | 51.4, 8.21 | 0.114 | 0.294 | 3.163 |
| 5 | as 4, one gate a delay stage, UPB from a NAND (committed) | 0.414 | 20.3, 8.33 | 49.0, 7.58 | 0.115 | 0.289 | 3.165 |

Attempt 2 had the rising plate end 7.64 ns after the clock edge and attempt 4 7.52 ns, against 7.5 ns, so attempt 5 trades bounce for timing.
