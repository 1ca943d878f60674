# Corner crossings

## 1 Finding

Kordo meets every row of the specification at the corner crossings. The worst cases are VOUT of 3.150 V at ss, 85 C and 1.7 V, a start-up of 2.76 us at fs, -40 C, a reverse charge of 0.486 pC at sf, -40 C and 2.5 V, and 73.2 % efficiency at ff, 85 C and 2.5 V. The plate_lead row, the 2 pC back-conduction bound behind it and one drawn block's row are missed, as section 7 lists. The plate lead falls to 1.13 ns and 1.17 ns at fs and 2.5 V against the plate_lead row's 1.2 ns, and the booster's on-resistance reads 64.5 ohm at fs, 27 C and 1.7 V against its 55 ohm row. No block was mended.

## 2 Cases

The crossings are the corners below. The whole circuit runs at each of them through bench/records/crossings.toml, which includes signoff/kordo.toml and adds these corners, so the level shifter, booster and transfer stage are simulated from their extracted layouts and the non-overlap generator and plate drivers as schematics. The steady bench runs at 2.5 V and 1.7 V and the start-up bench at 1.7 V, all at 0.5 mA, whatever supply the corner names.

| Corner | Process | Temperature | Resistors | Capacitors |
|--------|---------|------------:|-----------|------------|
| ss_hot | ss | 85 C | high | low |
| ff_cold | ff | -40 C | low | high |
| ff_hot_low | ff | 85 C | low | high |
| sf_cold | sf | -40 C | nominal | nominal |
| fs_cold | fs | -40 C | nominal | nominal |
| sf | sf | 27 C | nominal | nominal |
| fs | fs | 27 C | nominal | nominal |
| ss_cold_lr | ss | -40 C | low | high |
| ff_hot_hr | ff | 85 C | high | low |

At 2.5 V, ff_hot_low is the locked ff_hot corner, and at 1.7 V it is the corner that the specification names (fast and hot at low supply). Every figure below comes from `make crossings` (`tclsh scripts/crossings.tcl`), whose whole-circuit part is `signoff sim bench/records/crossings.toml BENCH --corner CORNERS --at vdd=V --at iload=5e-4 --samples 0 -j 2`, on commit ca7c8e4 (the circuits of 8dfc099).

The record has since gained three runs, which none of the tables below holds yet. The bounce bench runs at every crossing at 2.5 V and 0.5 mA, giving the windowed and whole-cycle ratios, the bounce of both netlists and the time of each peak. The steady bench runs at fs_cold, where the plate lead was lowest, at 2.5 V and 0.5 mA over the eight fixed-seed mismatch samples of the bounce_ratio_mismatch row (`--samples 8`, which draws seeds 1 to 8 from the kit's fs_mm section as `signoff run` does at tt), and once more without mismatch, and the table gives the lead, reverse charge and back-conduction of each sample with the worst of each. The samples share their seeds with that row but need not share its device draws, because the two decks hold different instances. The block benches gain fs at -40 C (fs_cold in blockbench.tcl, with nominal resistors and capacitors, as at fs), run at 1.7 V and 2.5 V like sf and fs.

The record exits non-zero and names every case whose run failed, printed no number or lacks a figure, and its table in build/records/crossings/table.txt writes such a case as missing. A subset runs with `--only`, `--corners` and `--benches`, for example `tclsh scripts/crossings.tcl --only bounce --corners fs --out build/records/trial`, and `--table` reads the runs already in the folder without simulating. `--samples` sets the number of mismatch samples for a trial. Every simulation runs on one thread, two at once unless `--jobs` asks for three.

## 3 Whole circuit at 2.5 V

The table gives the steady bench at 2.5 V and 0.5 mA. Charges are per edge (worst edge of the last microsecond), iin is the mean supply current with the load, ramps are 10 % to 90 %, and times run from the clock edge. The limits are given in section 5.

| Corner | VOUT (V) | Reverse charge, M4L, M4R (pC) | MA path (pC) | Back-conduction (pC) | iin (mA) | Efficiency (%) | Lead (ns) | Rise, fall (ns) | First motion (ns) | Rise end (ns) | Break (ns) | Race (ns) | Pump max (V) | Device max (V) |
|---|---:|---|---:|---:|---:|---:|---:|---|---:|---:|---:|---:|---:|---:|
| ss_hot | 4.769 | 0.428, 0.307, 0.306 | 4.69 | 1.52 | 1.290 | 73.9 | 1.46 | 2.50, 3.45 | 3.35 | 7.87 | 1.48 | 2.70 | 4.99 | 4.87 |
| ff_cold | 4.821 | 0.462, 0.309, 0.309 | 5.12 | 1.73 | 1.301 | 74.1 | 1.35 | 2.16, 2.60 | 2.56 | 6.35 | 1.23 | 1.61 | 5.00 | 4.95 |
| ff_hot_low | 4.813 | 0.421, 0.306, 0.305 | 5.41 | 2.39 | 1.314 | 73.2 | 1.45 | 2.34, 3.17 | 2.99 | 7.33 | 1.36 | 1.95 | 4.99 | 4.87 |
| sf_cold | 4.800 | 0.486, 0.316, 0.316 | 4.87 | 1.29 | 1.290 | 74.4 | 1.65 | 2.24, 2.58 | 2.74 | 6.73 | 1.33 | 2.03 | 5.01 | 4.97 |
| fs_cold | 4.803 | 0.445, 0.306, 0.305 | 4.71 | 1.61 | 1.290 | 74.4 | 1.13 | 2.30, 2.87 | 2.74 | 6.64 | 1.28 | 1.90 | 5.00 | 4.93 |
| sf | 4.796 | 0.466, 0.310, 0.310 | 5.00 | 1.41 | 1.295 | 74.1 | 1.73 | 2.33, 2.88 | 2.96 | 7.22 | 1.39 | 2.15 | 5.00 | 4.92 |
| fs | 4.798 | 0.423, 0.304, 0.304 | 4.85 | 1.90 | 1.296 | 74.0 | 1.17 | 2.43, 3.18 | 2.99 | 7.18 | 1.35 | 2.10 | 4.99 | 4.89 |
| ss_cold_lr | 4.820 | 0.473, 0.309, 0.309 | 5.38 | 1.54 | 1.296 | 74.4 | 1.51 | 2.46, 2.98 | 2.93 | 7.17 | 1.35 | 1.81 | 5.00 | 5.04 |
| ff_hot_hr | 4.771 | 0.414, 0.305, 0.305 | 4.57 | 1.86 | 1.299 | 73.4 | 1.35 | 2.24, 3.02 | 2.96 | 7.09 | 1.35 | 2.54 | 4.99 | 4.82 |

## 4 Whole circuit at 1.7 V

The table gives the steady bench at 1.7 V and 0.5 mA, with VOUT and t_start from the start-up bench beside it.

| Corner | VOUT, start-up (V) | t_start (us) | Reverse charge, M4L, M4R (pC) | MA path (pC) | Back-conduction (pC) | iin (mA) | Efficiency (%) | Lead (ns) | Rise, fall (ns) | First motion (ns) | Rise end (ns) | Break (ns) | Race (ns) | Pump max (V) | Device max (V) |
|---|---:|---:|---|---:|---:|---:|---:|---:|---|---:|---:|---:|---:|---:|---:|
| ss_hot | 3.150 | 2.44 | 0.306, 0.209, 0.209 | 3.83 | 0.67 | 1.193 | 77.7 | 2.68 | 5.14, 6.20 | 6.33 | 14.31 | 2.72 | 5.26 | 3.38 | 3.49 |
| ff_cold | 3.215 | 2.24 | 0.351, 0.213, 0.213 | 4.64 | 0.85 | 1.204 | 78.5 | 2.84 | 4.58, 4.69 | 4.97 | 11.99 | 2.31 | 3.43 | 3.40 | 3.61 |
| ff_hot_low | 3.203 | 2.16 | 0.307, 0.205, 0.205 | 4.39 | 1.04 | 1.207 | 78.1 | 2.37 | 4.28, 5.42 | 5.09 | 11.99 | 2.23 | 3.72 | 3.39 | 3.48 |
| sf_cold | 3.181 | 2.33 | 0.365, 0.217, 0.217 | 4.75 | 0.71 | 1.201 | 77.9 | 4.52 | 5.35, 4.51 | 5.98 | 14.47 | 2.75 | 4.28 | 3.40 | 3.58 |
| fs_cold | 3.194 | 2.76 | 0.332, 0.210, 0.210 | 4.11 | 0.67 | 1.198 | 78.4 | 2.04 | 5.36, 5.75 | 5.61 | 13.00 | 2.55 | 4.16 | 3.39 | 3.59 |
| sf | 3.179 | 2.23 | 0.345, 0.215, 0.215 | 4.45 | 0.71 | 1.199 | 78.0 | 4.00 | 4.93, 5.08 | 5.80 | 13.86 | 2.57 | 4.30 | 3.40 | 3.55 |
| fs | 3.186 | 2.65 | 0.308, 0.205, 0.205 | 4.05 | 0.76 | 1.198 | 78.2 | 1.78 | 5.11, 6.12 | 5.76 | 13.12 | 2.56 | 4.37 | 3.39 | 3.54 |
| ss_cold_lr | 3.197 | 2.74 | 0.354, 0.213, 0.213 | 5.57 | 0.85 | 1.208 | 77.8 | 3.68 | 6.57, 6.14 | 6.62 | 15.81 | 2.99 | 4.17 | 3.39 | 3.62 |
| ff_hot_hr | 3.168 | 2.13 | 0.294, 0.207, 0.207 | 3.44 | 0.73 | 1.194 | 78.0 | 2.22 | 3.95, 4.96 | 4.96 | 11.40 | 2.18 | 4.70 | 3.39 | 3.42 |

## 5 Against the limits

The table gives the worst case of each figure over all eighteen steady runs and nine start-ups against its limit. The specification's rows come from the Kordo specification, section 6, the plate_lead and device_voltage rows from signoff/kordo.toml, and the remaining bounds from the plate-driver, transfer-stage and lead budgets of the design.

| Figure | Limit | Source of the limit | Worst case | Worst figure | Status |
|--------|-------|---------------------|------------|-------------:|--------|
| VOUT at 1.7 V, 0.5 mA | at least 3.1 V | specification | ss_hot | 3.150 V | met |
| t_start at 1.7 V, 0.5 mA | at most 10 us | specification | fs_cold | 2.76 us | met |
| reverse charge at 2.5 V | at most 2 pC | specification | sf_cold | 0.486 pC | met |
| reverse charge at 1.7 V | at most 2 pC | specification (at 2.5 V), shown at 1.7 V too | sf_cold | 0.365 pC | met |
| efficiency at 2.5 V | at least 60 % | specification (typical only) | ff_hot_low | 73.2 % | met |
| largest PMOS gate voltage | at most 5.5 V | device_voltage row | ss_cold_lr, 2.5 V | 5.04 V | met |
| plate lead | at least 1.2 ns | plate_lead row | fs_cold, 2.5 V | 1.13 ns | missed at fs_cold and fs, 2.5 V |
| back-conduction | at most 2 pC, the bound behind the lead row | lead sweep | ff_hot_low, 2.5 V | 2.39 pC | missed at ff_hot_low, 2.5 V |
| race of UP, level shifter and GL | at least 0.5 ns | UP budget | ff_cold, 2.5 V | 1.61 ns | met |
| break before the falling plate moves | above 0 ns | turn-off budget | ff_cold, 2.5 V | 1.23 ns | met |
| rising and falling ramp | 4 ns to 6 ns | plate-driver budget (at tt) | ff_cold, 2.5 V | 2.16 ns | not met at 2.5 V, as at the locked corners |
| rising plate at 90 % | within 10 ns | plate-driver budget (at ss_cold) | ss_cold_lr, 1.7 V | 15.81 ns | not met at 1.7 V at any crossing |

The input current is given at 0.5 mA of load, so the idle-current row (no load, tt) does not apply to it. The pump node reaches at most 5.01 V, under the 5.5 V gate rating, and the lead at 1.7 V is 1.78 ns or more everywhere.

## 6 Block benches

Each block's shortest bench in bench/blocks ran through scripts/blockbench.tcl at every crossing that it knows, and the level shifter's start-up bench with it. blockbench.tcl holds sf and fs at 27 C only, with no fs at -40 C, so sf and fs ran at 27 C at 1.7 V and 2.5 V, and fs at -40 C is covered by the whole circuit alone. These are schematic figures at the case's own supply.

| Case | Pull-up, pull-down (ohm) | t_d (ns) | Lead, stand-in pumps (ns) | Rise, fall (ns) | UP set after mid-swing (ns) | PU off to PD on (ns) | Shifter fall (ns) | Shifter start-up | Shifter gate max (V) | Booster r_on (ohm) | tau_on (ns) |
|---|---|---:|---:|---|---:|---:|---:|---|---:|---:|---:|
| ss_hot | 62.4, 79.6 | 2.58 | 2.62 | 10.20, 8.11 | 3.83 | 0.37 | 1.033 | follows | 3.76 | 49.8 | 6.22 |
| ff_cold | 22.7, 28.9 | 1.23 | 1.14 | 3.96, 3.13 | 0.97 | 0.33 | 0.484 | follows | 5.44 | 8.1 | 4.98 |
| ff_hot_low | 51.6, 67.2 | 2.15 | 2.22 | 8.45, 6.76 | 2.79 | 0.32 | 0.863 | follows | 3.81 | 31.5 | 5.02 |
| sf_cold | 56.6, 43.7 | 2.82 | 4.35 | 10.34, 7.17 | 3.30 | 0.52 | 0.870 | follows | 3.85 | 21.7 | 5.22 |
| sf, 1.7 V | 61.0, 55.1 | 2.67 | 3.64 | 9.83, 7.29 | 3.13 | 0.35 | 0.899 | follows | 3.83 | 25.5 | 5.35 |
| sf, 2.5 V | 31.4, 36.4 | 1.44 | 1.43 | 4.54, 3.58 | 1.15 | 0.25 | 0.561 | follows | 5.23 | 10.5 | 5.82 |
| fs, 1.7 V | 46.6, 69.7 | 2.27 | 1.91 | 9.41, 7.74 | 3.84 | 0.58 | 0.926 | follows | 3.79 | 64.5 | 5.43 |
| fs, 2.5 V | 27.6, 40.8 | 1.28 | 1.00 | 4.54, 3.96 | 1.36 | 0.25 | 0.572 | follows | 5.27 | 12.9 | 5.99 |
| ss_cold_lr | 53.5, 53.3 | 2.84 | 4.11 | 11.57, 8.96 | 4.24 | 0.68 | 0.947 | follows | 3.84 | 54.3 | 4.30 |
| ff_hot_hr | 31.4, 43.7 | 1.35 | 1.06 | 4.45, 3.80 | 1.30 | 0.23 | 0.588 | follows | 5.13 | 13.0 | 7.30 |

The level shifter falls within 1.5 ns, starts from the precharged rail and keeps its gates under 5.5 V everywhere (5.44 V at ff_cold and 2.5 V is the closest). The transfer stage's tau_on stays within 10 ns, and every pull-up segment is off before the first pull-down segment turns on.

## 7 Misses

The plate lead at fs and 2.5 V is 1.13 ns at -40 C and 1.17 ns at 27 C, against 1.2 ns, and the block bench with stand-in pump nodes shows the same trend (1.00 ns at fs, 1.43 ns at sf). At the kit's fs corner the NMOS is the weaker device (the final pull-down reads 40.8 ohm against 27.6 ohm for the pull-up at 2.5 V), so the falling plate moves more slowly and releases the rising plate's booster device later, while the stronger pull-up then crosses mid-swing sooner. The back-conduction there is 1.61 pC and 1.90 pC, within the 2 pC that set the bound, so the miss costs no supply current beyond the bound's own allowance. A mend would make the falling plate's first segments stronger or start the pull-up later, which is a change to the plate driver alone, but it moves the lead, the bounce and the rising plate's end at every corner, and it has not been made.

The back-conduction at ff_hot_low and 2.5 V is 2.39 pC, which is the locked ff_hot corner with the drawn blocks extracted. The schematic read 2.26 pC there (lead window note, section 3), so this is not new to the crossings.

The booster's on-resistance at fs, 27 C and 1.7 V is 64.5 ohm against the 55 ohm of its row in signoff/booster.toml, because its NMOS is the weak device at fs and sees only VSB of 1.7 V and a gate overdrive of VDD - 0.3 V. The booster is drawn, so it was not mended here. The whole circuit absorbs it, with VOUT of 3.186 V at fs and 3.194 V at fs_cold. The final plate devices likewise exceed their 55 ohm budget, which is stated at ss_cold, at the hot and fs crossings at 1.7 V (79.6 ohm pull-down at ss_hot), and ss_hot gives the lowest VOUT of every run.

The plate ramps and the rising plate's end miss their budgets at every crossing, as at the locked corners (signoff/pending, plate_ramp and plate_rise_end). The worst end is 15.81 ns at ss_cold_lr and 1.7 V, against 14.7 ns at ss_cold.

## 8 Not run

The three runs added to the record in section 2 have not been run in the whole record, because the plate driver and the booster are being changed and the record will be run once on the new circuit. Each was run once as a trial of the scripts, on the circuits of commit e5a23bc: the plates bench at fs_cold at 1.7 V and 2.5 V, the bounce bench at fs, and the mismatch run with two samples. Their figures are kept in no table here. The other block benches at fs_cold, the bounce bench at the other eight crossings and the remaining six samples were not run.
