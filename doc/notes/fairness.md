# Fairness of the bounce comparison

## 1 Finding

Kordo and the conventional doubler share one plate driver, so a driver that happened to suit Kordo and not the plain doubler would flatter the bounce ratio. The conventional doubler's bounce was therefore swept over the rising plate's ramp and the plate lead, with the plate driver changed only in copies under build/records/fairness. Its bounce moves by a factor of four over that sweep, and the product setting lies near its worst. Against the conventional doubler's lowest value, Kordo's ratio is 0.97 over the whole cycle and 1.75 within the 10 ns window. Against the lowest value whose peak falls inside the window, it is 0.90. Each of these exceeds 0.6. The shared driver does flatter Kordo, and the specification's bounce row (0.414 on schematics, 0.450 extracted, at the product setting) does not survive this comparison.

## 2 Method

Every point runs bench/records/fairness.sp, the bounce bench with the rising plate's ramp and end added, at tt, VDD 2.5 V and 0.5 mA, from `make fairness` (`tclsh scripts/fairness.tcl`). The bounce is measured by bench/bounce.tcl, as in sign-off: the largest deviation of die VDD from its cycle mean within 10 ns after any clock edge of the last microsecond, with the whole-cycle figure and the time of each netlist's largest deviation after its clock edge. Both netlists in a run take the same plate driver copy, so Kordo's own bounce is also printed at every point. Every block is a schematic, including the level shifter, booster and transfer stage that sign-off simulates extracted.

The copies change the plate driver in two ways, listed below.

| Knob | Change in the copy | Values |
|------|--------------------|--------|
| ramp | length of the three pull-up delay-line resistors (XuR2 to XuR4), 8 um in the product | scale 0.5, 1 and 2 |
| lead | a res_high_po resistor (0.35 um wide) in series with the PMOS that lifts puf, which delays only the pull-up turn-on (up), or with the NMOS that pulls pdb down, which delays only the pull-down turn-on (down) | none, up 12 um, up 24 um, down 12 um, down 24 um |

The conventional doubler's own plates hardly follow either knob. Its rising plate is held by its own shoot-through, so its lead stays between -0.33 ns and 0.41 ns and its 10 % to 90 % rise changes from 0.94 ns to 4.85 ns in no simple order. The table therefore gives the measured ramp and lead beside the knob settings.

## 3 Results

The table gives every point. Bounce figures are in mV, and the peak is the time of the largest deviation after the clock edge. Rise end is the time from the clock edge until the conventional doubler's rising plate reaches 90 % of VDD. Schematic figures, from `tclsh scripts/fairness.tcl` on commit ca7c8e4 (the circuits of 8dfc099).

| Ramp scale | Lead | Conventional rise (ns) | Conventional lead (ns) | Rise end (ns) | Conventional bounce, windowed | Whole cycle | Peak (ns) | Kordo bounce, windowed | Whole cycle | Peak (ns) |
|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 1 | none (product) | 0.94 | -0.08 | 7.90 | 48.97 | 48.97 | 7.58 | 20.29 | 20.29 | 8.32 |
| 0.5 | none | 1.32 | -0.13 | 7.36 | 31.37 | 31.37 | 7.09 | 21.84 | 21.84 | 7.49 |
| 2 | none | 2.20 | 0.04 | 10.48 | 49.45 | 49.45 | 9.19 | 18.14 | 18.14 | 7.68 |
| 1 | up 12 | 2.07 | 0.04 | 10.76 | 49.42 | 49.42 | 9.47 | 21.14 | 21.20 | 10.20 |
| 1 | up 24 | 4.85 | 0.41 | 14.59 | 11.62 | 20.87 | 11.76 | 12.80 | 14.47 | 11.69 |
| 1 | down 12 | 1.49 | -0.17 | 8.49 | 22.59 | 22.59 | 8.39 | 20.62 | 20.62 | 6.40 |
| 1 | down 24 | 2.04 | -0.33 | 9.04 | 33.47 | 33.98 | 10.26 | 39.97 | 39.97 | 7.21 |
| 0.5 | up 12 | 1.28 | -0.03 | 9.30 | 46.59 | 46.59 | 8.76 | 26.64 | 26.64 | 9.60 |
| 0.5 | down 12 | 1.92 | -0.30 | 7.97 | 27.85 | 27.85 | 9.10 | 37.69 | 37.69 | 6.18 |
| 2 | up 12 | 4.47 | 0.39 | 13.69 | 17.35 | 26.00 | 11.64 | 16.35 | 16.35 | 9.21 |
| 2 | down 12 | 0.97 | -0.06 | 9.75 | 51.23 | 51.23 | 9.51 | 11.92 | 11.97 | 10.15 |
| 2 | down 24 | 1.19 | -0.12 | 10.06 | 42.55 | 42.55 | 9.76 | 18.76 | 18.76 | 7.51 |

The ratios of Kordo's bounce at the product setting (20.29 mV windowed and over the whole cycle) to the conventional doubler's lowest values are given below.

| Conventional reference | Value (mV) | Point | Ratio |
|------------------------|-----------:|-------|------:|
| lowest windowed | 11.62 | ramp 1, up 24, peak at 11.76 ns | 1.75 |
| lowest whole-cycle | 20.87 | ramp 1, up 24 | 0.97 |
| lowest windowed with its peak inside the window | 22.59 | ramp 1, down 12, peak at 8.39 ns | 0.90 |
| product setting (the specification's row) | 48.97 | ramp 1, none | 0.41 |

## 4 Discussion

The two lowest windowed conventional figures (11.62 mV and 17.35 mV) come from points whose rising plate ends 13.7 ns to 14.6 ns after the clock edge, so their largest deviation falls after the 10 ns window. They show the window's blind spot rather than a quieter doubler, and the whole-cycle figure (20.87 mV) is the fair one there. The point with a 12 um delay on the pull-down turn-on reaches 22.59 mV with its peak at 8.39 ns, inside the window, with a plate timing close to the product's. The conventional doubler's bounce is thus set mainly by where its shoot-through falls against the 2.8 ns package ring, and the product driver puts it near a maximum.

Kordo's own bounce also moves over the same copies, from 11.9 mV to 40.0 mV, and reads 20.3 mV at the product setting. The sweep changed no file of the product.

## 5 Not run

The sweep ran at tt and 2.5 V only, on schematics. It was not repeated with the level shifter, booster and transfer stage extracted, nor at other corners, nor with other segment counts. The 2 ns ramp points with a 12 um pull-down delay and the 24 um pull-up delay put Kordo's own peak after the window (10.15 ns and 11.69 ns), so they are not settings Kordo could use.
