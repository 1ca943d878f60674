# Fairness of the bounce comparison

## 1 Finding

Kordo and the conventional doubler share one plate driver, so a driver that happened to suit Kordo and not the plain doubler would flatter the bounce ratio. The conventional doubler's bounce was therefore swept over the rising plate's ramp and the plate lead, with the plate driver changed only in copies under build/records/fairness. Its bounce moves by a factor of ten over that sweep, and the product setting lies near its worst. Against the conventional doubler's lowest whole-cycle value, and against its lowest windowed value whose peak falls inside the window, Kordo's ratio is 1.03. The shared driver therefore flatters Kordo, and the specification's bounce row (0.467 on schematics, 0.502 extracted, at the product setting) does not survive this comparison. The sweep was rerun after the pull-up start resistor was added to the driver (doc/notes/lead_fs.md), and the ratio moved from 0.90 to 1.03, because Kordo's own bounce rose from 20.3 mV to 22.6 mV while the conventional doubler's best point fell from 22.6 mV to 22.0 mV.

## 2 Method

Every point runs bench/records/fairness.sp, the bounce bench with the rising plate's ramp and end added, at tt, VDD 2.5 V and 0.5 mA, from `make fairness` (`tclsh scripts/fairness.tcl`). The bounce is measured by bench/bounce.tcl, as in sign-off: the largest deviation of die VDD from its cycle mean within 10 ns after any clock edge of the last microsecond, with the whole-cycle figure and the time of each netlist's largest deviation after its clock edge. Both netlists in a run take the same plate driver copy, so Kordo's own bounce is also printed at every point. Every block is a schematic, including the level shifter, booster and transfer stage that sign-off simulates extracted.

The copies change the plate driver in two ways, listed below.

| Knob | Change in the copy | Values |
|------|--------------------|--------|
| ramp | length of the three pull-up delay-line resistors (XuR2 to XuR4), 8 um in the product | scale 0.5, 1 and 2 |
| lead | the product's 3 um pull-up start resistor (0.35 um wide, in series with the PMOS that lifts puf) lengthened by the given length, which delays only the pull-up turn-on (up), or a res_high_po resistor of that length in series with the NMOS that pulls pdb down, which delays only the pull-down turn-on (down) | none, up 12 um, up 24 um, down 12 um, down 24 um |

The conventional doubler's own plates hardly follow either knob. Its rising plate is held by its own shoot-through, so its lead stays between -0.33 ns and 0.41 ns and its 10 % to 90 % rise changes from 0.94 ns to 4.85 ns in no simple order. The table therefore gives the measured ramp and lead beside the knob settings.

## 3 Results

The table gives every point. Bounce figures are in mV, and the peak is the time of the largest deviation after the clock edge. Rise end is the time from the clock edge until the conventional doubler's rising plate reaches 90 % of VDD. Schematic figures, from `make fairness` (`tclsh scripts/fairness.tcl`, run in two parts and then with `--reuse` over all twelve points) on commit 1353e25.

| Ramp scale | Lead | Conventional rise (ns) | Conventional lead (ns) | Rise end (ns) | Conventional bounce, windowed | Whole cycle | Peak (ns) | Kordo bounce, windowed | Whole cycle | Peak (ns) |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 1 | none (product) | 0.99 | -0.06 | 8.50 | 48.47 | 48.47 | 8.26 | 22.62 | 22.62 | 8.77 |
| 0.5 | none | 1.03 | -0.09 | 7.74 | 43.02 | 43.02 | 7.44 | 24.26 | 24.26 | 8.22 |
| 2 | none | 2.77 | 0.13 | 11.48 | 44.77 | 44.77 | 9.65 | 18.89 | 18.89 | 8.30 |
| 1 | up 12 | 2.69 | 0.08 | 11.82 | 49.29 | 49.29 | 9.87 | 16.51 | 20.86 | 10.58 |
| 1 | down 12 | 1.22 | -0.11 | 8.84 | 37.86 | 37.86 | 8.69 | 16.99 | 16.99 | 6.61 |
| 0.5 | up 12 | 1.81 | -0.00 | 10.31 | 48.15 | 48.15 | 9.23 | 27.29 | 27.32 | 10.10 |
| 0.5 | down 12 | 1.79 | -0.16 | 8.52 | 22.00 | 22.00 | 8.41 | 27.58 | 27.58 | 8.03 |
| 2 | up 12 | 5.14 | 0.43 | 14.79 | 14.44 | 28.13 | 12.11 | 14.70 | 14.70 | 9.71 |
| 2 | down 12 | 1.30 | -0.03 | 10.60 | 51.05 | 51.05 | 9.98 | 12.92 | 13.54 | 10.38 |
| 1 | down 24 | 1.99 | -0.25 | 9.62 | 18.24 | 24.14 | 10.56 | 27.93 | 27.93 | 7.82 |
| 2 | down 24 | 1.02 | -0.09 | 10.45 | 42.53 | 50.04 | 10.25 | 16.04 | 16.04 | 7.89 |
| 1 | up 24 | 5.32 | 0.46 | 15.48 | 4.96 | 23.88 | 12.23 | 8.44 | 14.19 | 12.17 |

The ratios of Kordo's bounce at the product setting (22.62 mV windowed and over the whole cycle) to the conventional doubler's lowest values are given below.

| Conventional reference | Value (mV) | Point | Ratio |
|------------------------|-----------:|-------|------:|
| lowest windowed | 4.96 | ramp 1, up 24, peak at 12.23 ns | 4.56 |
| lowest whole-cycle | 22.00 | ramp 0.5, down 12 | 1.03 |
| lowest windowed with its peak inside the window | 22.00 | ramp 0.5, down 12, peak at 8.41 ns | 1.03 |
| product setting (the specification's row) | 48.47 | ramp 1, none | 0.467 |

The sweep of commit ca7c8e4, before the pull-up start resistor, gave 0.97 against the lowest whole-cycle value (20.87 mV) and 0.90 against the lowest windowed value inside the window (22.59 mV), with Kordo at 20.29 mV.

## 4 Discussion

The two lowest windowed conventional figures (4.96 mV and 14.44 mV) come from points whose rising plate ends 14.8 ns to 15.5 ns after the clock edge, so their largest deviation falls after the 10 ns window. They show the window's blind spot rather than a quieter doubler, and their whole-cycle figures (23.88 mV and 28.13 mV) are the fair ones there. The point with a 12 um delay on the pull-down turn-on at half the ramp reaches 22.00 mV with its peak at 8.41 ns, inside the window. The conventional doubler's bounce is thus set mainly by where its shoot-through falls against the 2.8 ns package ring, and the product driver puts it near a maximum.

Kordo's own bounce also moves over the same copies, from 8.4 mV to 27.9 mV, and reads 22.6 mV at the product setting. The sweep changed no file of the product.

## 5 Not run

The sweep ran at tt and 2.5 V only, on schematics. It was not repeated with the level shifter, booster and transfer stage extracted, nor at other corners, nor with other segment counts. The points with the 12 um pull-up delay, the 2 ns ramp with a 12 um pull-down delay and the 24 um pull-up delay put Kordo's own peak after the window (10.10 ns to 12.17 ns), so they are not settings Kordo could use. The sweep prints no idle current or efficiency of the conventional doubler, so those are not compared at its best points.
