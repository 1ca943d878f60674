# Corner crossings

## 1 Finding

With every leaf cell drawn and extracted (commit 40911d8), Kordo meets every row of the specification at the corner crossings. The worst cases are VOUT of 3.144 V at ss, 85 C and 1.7 V, a start-up of 2.74 us at fs and -40 C and at ss and -40 C with the passive corners swapped, a reverse charge of 0.497 pC at sf, -40 C and 2.5 V, and 71.3 % efficiency at ff, 85 C and 2.5 V. The bounce ratio is at most 0.518 (sf, 2.5 V), and 0.318 at ss and 85 C, where the plates move latest. The plate_lead row holds everywhere, with 2.04 ns at fs, -40 C and 2.5 V as the lowest and 1.99 ns in the worst mismatch sample there. One figure that no binding row holds at the crossings is missed, as section 7 lists: the drawn booster's on-resistance at fs, -40 C and 1.7 V.

## 2 Cases

The crossings are the corners below. The whole circuit runs at each of them through bench/records/crossings.toml, which includes signoff/kordo.toml and adds these corners, so every leaf cell is simulated from its extracted layout and the conventional doubler's plain transfer stage as a schematic. The block benches of section 8 run on schematics. The steady bench runs at 2.5 V and 1.7 V and the start-up bench at 1.7 V, all at 0.5 mA, whatever supply the corner names.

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

At 2.5 V, ff_hot_low is the locked ff_hot corner, and at 1.7 V it is the corner that the specification names (fast and hot at low supply). Every figure below comes from `make crossings` (`tclsh scripts/crossings.tcl`), whose whole-circuit part is `signoff sim bench/records/crossings.toml BENCH --corner CORNERS --at vdd=V --at iload=5e-4 --samples 0 -j 3`, on commit 40911d8. The bounce bench runs at 2.5 V and 0.5 mA at every crossing, and the steady bench at fs_cold over the eight fixed-seed mismatch samples of the bounce_ratio_mismatch row (`--samples 8`, seeds 1 to 8 from the kit's fs_mm section) and once without mismatch. Those samples share their seeds with that row but need not share its device draws, because the two decks hold different instances. The record ran as two parts at once into one folder, `--only blocks` (872 s) and `--only steady,startup,bounce,mismatch --jobs 3` (1529 s, while a sign-off run of kordo shared the machine), and `--table` then read both.

bench/records/crossings.toml also holds two stretch rows at ss_hot, bounce_ratio_ss_hot and bounce_ratio_cycle_ss_hot, on the windowed and whole-cycle bounce ratio at 2.5 V and 0.5 mA, where the plates move latest. `signoff sim` judges every row at each corner that it is asked to run, so these rows are read from `signoff sim bench/records/crossings.toml bounce --corner ss_hot`, which gives 0.318 and 0.422 on commit 40911d8.

The record exits non-zero and names every case whose run failed, printed no number or lacks a figure, and its table in build/records/crossings/table.txt writes such a case as missing. A subset runs with `--only`, `--corners` and `--benches`, for example `tclsh scripts/crossings.tcl --only bounce --corners fs --out build/records/trial`, and `--table` reads the runs already in the folder without simulating. `--samples` sets the number of mismatch samples for a trial. Every simulation runs on one thread, two at once unless `--jobs` asks for three.

## 3 Whole circuit at 2.5 V

The table gives the steady bench at 2.5 V and 0.5 mA. Charges are per edge (worst edge of the last microsecond), iin is the mean supply current with the load, ramps are 10 % to 90 %, and times run from the clock edge. The limits are given in section 5.

| Corner | VOUT (V) | Reverse charge (pC) | MA path (pC) | Back-conduction (pC) | iin (mA) | Efficiency (%) | Lead (ns) | Rise (ns) | Fall (ns) | First motion (ns) | Rise end (ns) | Break (ns) | Race (ns) | Pump max (V) | Device max (V) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ss_hot | 4.764 | 0.4341 | 5.36 | 0.8399 | 1.327 | 71.82 | 2.567 | 3.282 | 3.912 | 3.695 | 9.715 | 1.336 | 2.957 | 4.992 | 4.811 |
| ff_cold | 4.817 | 0.4755 | 5.773 | 1.052 | 1.336 | 72.1 | 2.119 | 2.672 | 2.693 | 2.718 | 7.506 | 1.053 | 1.77 | 4.999 | 4.876 |
| ff_hot_low | 4.809 | 0.4296 | 6.106 | 1.225 | 1.35 | 71.27 | 2.329 | 2.996 | 3.529 | 3.196 | 8.68 | 1.175 | 2.132 | 4.991 | 4.841 |
| sf_cold | 4.796 | 0.4968 | 5.496 | 0.8104 | 1.326 | 72.35 | 2.505 | 2.828 | 2.651 | 2.915 | 8.042 | 1.131 | 2.194 | 5.002 | 4.921 |
| fs_cold | 4.799 | 0.4609 | 5.397 | 0.9917 | 1.326 | 72.36 | 2.035 | 2.855 | 3.084 | 2.976 | 8.032 | 1.136 | 2.084 | 4.994 | 4.87 |
| sf | 4.791 | 0.4763 | 5.626 | 0.828 | 1.331 | 71.99 | 2.64 | 2.988 | 3.037 | 3.169 | 8.657 | 1.193 | 2.336 | 4.997 | 4.852 |
| fs | 4.794 | 0.4359 | 5.566 | 1.053 | 1.332 | 71.96 | 2.152 | 3.041 | 3.558 | 3.258 | 8.707 | 1.214 | 2.315 | 4.99 | 4.837 |
| ss_cold_lr | 4.815 | 0.4862 | 6.198 | 1.037 | 1.332 | 72.29 | 2.386 | 3.023 | 3.094 | 3.178 | 8.558 | 1.191 | 2.04 | 4.999 | 4.974 |
| ff_hot_hr | 4.768 | 0.4236 | 5.125 | 0.8756 | 1.334 | 71.47 | 2.34 | 2.978 | 3.42 | 3.178 | 8.64 | 1.185 | 2.689 | 4.988 | 4.798 |

## 4 Whole circuit at 1.7 V

The table gives the steady bench at 1.7 V and 0.5 mA.

| Corner | VOUT (V) | Reverse charge (pC) | MA path (pC) | Back-conduction (pC) | iin (mA) | Efficiency (%) | Lead (ns) | Rise (ns) | Fall (ns) | First motion (ns) | Rise end (ns) | Break (ns) | Race (ns) | Pump max (V) | Device max (V) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ss_hot | 3.144 | 0.3122 | 4.721 | 0.5191 | 1.22 | 75.81 | 4.729 | 6.837 | 7.014 | 7.115 | 17.84 | 2.522 | 6.158 | 3.38 | 3.407 |
| ff_cold | 3.211 | 0.3531 | 5.518 | 0.6322 | 1.232 | 76.67 | 4.494 | 5.731 | 4.618 | 5.372 | 14.3 | 1.982 | 4.006 | 3.395 | 3.562 |
| ff_hot_low | 3.2 | 0.3097 | 5.238 | 0.6504 | 1.233 | 76.32 | 3.896 | 5.342 | 5.795 | 5.561 | 14.41 | 2.002 | 4.312 | 3.385 | 3.385 |
| sf_cold | 3.174 | 0.3648 | 5.73 | 0.6814 | 1.228 | 76.01 | 6.708 | 6.541 | 4.585 | 6.556 | 17.5 | 2.39 | 5.084 | 3.397 | 3.566 |
| fs_cold | 3.189 | 0.3367 | 5.052 | 0.584 | 1.226 | 76.47 | 3.944 | 6.873 | 6.075 | 6.136 | 15.85 | 2.257 | 4.899 | 3.389 | 3.55 |
| sf | 3.173 | 0.3454 | 5.369 | 0.6034 | 1.227 | 76.09 | 5.979 | 6.175 | 5.071 | 6.379 | 16.82 | 2.275 | 5.058 | 3.391 | 3.508 |
| fs | 3.182 | 0.3121 | 4.96 | 0.5622 | 1.226 | 76.33 | 3.643 | 6.893 | 6.854 | 6.35 | 16.08 | 2.336 | 5.134 | 3.383 | 3.454 |
| ss_cold_lr | 3.191 | 0.3572 | 6.794 | 0.7948 | 1.238 | 75.81 | 5.998 | 8.241 | 6.081 | 7.245 | 18.96 | 2.619 | 5.057 | 3.394 | 3.594 |
| ff_hot_hr | 3.164 | 0.3001 | 4.119 | 0.4566 | 1.22 | 76.27 | 3.853 | 5.032 | 5.531 | 5.494 | 14.11 | 1.987 | 5.28 | 3.387 | 3.338 |

The start-up bench at 1.7 V and 0.5 mA gives the figures below.

| Corner | VOUT, start-up (V) | t_start (us) |
|---|---:|---:|
| ss_hot | 3.144 | 2.366 |
| ff_cold | 3.211 | 2.233 |
| ff_hot_low | 3.2 | 2.138 |
| sf_cold | 3.174 | 2.335 |
| fs_cold | 3.189 | 2.737 |
| sf | 3.173 | 2.162 |
| fs | 3.182 | 2.633 |
| ss_cold_lr | 3.19 | 2.738 |
| ff_hot_hr | 3.164 | 2.045 |

## 5 Bounce

The table gives the bounce bench at 2.5 V and 0.5 mA, with Kordo's and the conventional doubler's die VDD bounce within 10 ns of a clock edge and over the whole cycle, and the time of each peak after its clock edge. At ss_hot the conventional doubler's largest deviation comes 10.06 ns after the clock edge, just after the window, but inside the window it reaches 46.7 mV of its 48.4 mV, so the ratio stays far under 0.6. Elsewhere every peak lies inside the window or at its end, and the two ratios agree within 0.002.

| Corner | Ratio | Whole-cycle ratio | Kordo (mV) | Conventional (mV) | Kordo, whole cycle (mV) | Conventional, whole cycle (mV) | Kordo peak (ns) | Conventional peak (ns) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| ss_hot | 0.3175 | 0.4215 | 14.81 | 46.67 | 20.39 | 48.38 | 10.77 | 10.06 |
| ff_cold | 0.3987 | 0.3987 | 22.58 | 56.64 | 22.58 | 56.64 | 8.82 | 8.025 |
| ff_hot_low | 0.4891 | 0.4901 | 18.11 | 37.02 | 18.14 | 37.02 | 10.11 | 9.434 |
| sf_cold | 0.5013 | 0.5013 | 27.86 | 55.58 | 27.86 | 55.58 | 9.183 | 8.579 |
| fs_cold | 0.3192 | 0.3192 | 19.69 | 61.69 | 19.69 | 61.69 | 9.244 | 8.654 |
| sf | 0.5176 | 0.5191 | 23.94 | 46.26 | 24.01 | 46.26 | 10.06 | 9.244 |
| fs | 0.328 | 0.3294 | 16.68 | 50.87 | 16.76 | 50.87 | 10.09 | 9.312 |
| ss_cold_lr | 0.412 | 0.412 | 21.77 | 52.85 | 21.77 | 52.85 | 9.992 | 9.187 |
| ff_hot_hr | 0.4169 | 0.4169 | 19.7 | 47.26 | 19.7 | 47.26 | 9.938 | 9.055 |

## 6 Mismatch at fs_cold

The table gives the steady bench at fs_cold, 2.5 V and 0.5 mA in each of the eight mismatch samples and without mismatch.

| Sample | Lead (ns) | Reverse charge (pC) | Back-conduction (pC) |
|---|---:|---:|---:|
| none | 2.035 | 0.4609 | 0.9917 |
| 1 | 2.007 | 0.4622 | 0.9799 |
| 2 | 2.02 | 0.461 | 0.9809 |
| 3 | 2.023 | 0.4614 | 0.9954 |
| 4 | 2.012 | 0.4605 | 1.004 |
| 5 | 2.061 | 0.4629 | 1.001 |
| 6 | 2.013 | 0.4618 | 0.9889 |
| 7 | 1.992 | 0.4605 | 1.005 |
| 8 | 2.044 | 0.4613 | 0.9802 |

## 7 Against the limits

The table gives the worst case of each figure over all runs against its limit. The specification's rows come from the Kordo specification, section 6, the plate_lead, device_voltage and bounce rows from signoff/kordo.toml, and the remaining bounds from the plate-driver, transfer-stage and lead budgets of the design.

| Figure | Limit | Source of the limit | Worst case | Worst figure | Status |
|--------|-------|---------------------|------------|-------------:|--------|
| VOUT at 1.7 V, 0.5 mA | at least 3.1 V | specification | ss_hot | 3.144 V | met |
| t_start at 1.7 V, 0.5 mA | at most 10 us | specification | ss_cold_lr | 2.74 us | met |
| reverse charge at 2.5 V | at most 2 pC | specification | sf_cold | 0.497 pC | met |
| efficiency at 2.5 V | at least 60 % | specification (typical only) | ff_hot_low | 71.3 % | met |
| largest PMOS gate voltage | at most 5.5 V | device_voltage row | ss_cold_lr, 2.5 V | 4.97 V | met |
| plate lead | at least 1.2 ns | plate_lead row | fs_cold, 2.5 V, sample 7 | 1.992 ns | met |
| back-conduction at 0.5 mA | at most 2 pC, the bound behind the lead row | lead sweep | ff_hot_low, 2.5 V | 1.23 pC | met |
| bounce ratio, windowed and whole cycle | at most 0.6 | bounce_ratio row (binding at tt only) | sf | 0.519 | met |
| race of UP, level shifter and GL | at least 0.5 ns | UP budget | ff_cold, 2.5 V | 1.77 ns | met |
| break before the falling plate moves | above 0 ns | turn-off budget | ff_cold, 2.5 V | 1.05 ns | met |
| rising and falling ramp | 4 ns to 6 ns | plate-driver budget (at tt) | sf_cold, 2.5 V | 2.65 ns | not met at 2.5 V, as at the locked corners |
| rising plate at 90 % | within 10 ns | plate-driver budget (at ss_cold) | ss_cold_lr, 1.7 V | 18.96 ns | not met at 1.7 V at any crossing |
| pull-up off before the first pull-down turns on | above 0 ns | plate-driver budget | sf, 2.5 V | 0.335 ns | met |
| booster r_on at 1.7 V | at most 55 ohm | row of signoff/booster.toml | fs_cold | 71.1 ohm | missed at fs_cold |

The input current is given at 0.5 mA of load, so the idle-current row (no load, tt) does not apply to it. The pump node reaches at most 5.00 V, under the 5.5 V gate rating.

## 8 Block benches

Each block's shortest bench in bench/blocks ran through scripts/blockbench.tcl at every crossing, and the level shifter's start-up bench with it. sf, fs and fs_cold ran at 1.7 V and 2.5 V. These are schematic figures at the case's own supply. The schematic non-overlap generator gives a shorter dead time than the drawn one (1.91 ns against 2.41 ns at ss_cold), so the gap from the pull-up's turn-off to the pull-down's turn-on reads shorter here than in the drawn driver.

| Case | Pull-up (ohm) | Pull-down (ohm) | t_d (ns) | Lead, stand-in pumps (ns) | Rise (ns) | Fall (ns) | UP set after mid-swing (ns) | PU off to PD on (ns) | Shifter fall (ns) | Shifter start-up | Shifter gate max (V) | Booster r_on (ohm) | tau_on (ns) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ss_hot | 62.4 | 75.29 | 2.054 | 3.558 | 9.985 | 7.562 | 3.735 | 0.7038 | 1.033 | follows | 3.764 | 41.48 | 6.223 |
| ff_cold | 22.7 | 27.35 | 0.8886 | 1.573 | 3.745 | 2.789 | 0.9676 | 0.3445 | 0.484 | follows | 5.437 | 6.769 | 4.985 |
| ff_hot_low | 51.6 | 63.64 | 1.686 | 3.026 | 8.197 | 6.358 | 2.743 | 0.5849 | 0.8634 | follows | 3.81 | 26.21 | 5.02 |
| sf_cold | 56.56 | 41.33 | 2.125 | 4.99 | 9.799 | 5.262 | 3.145 | 0.667 | 0.8703 | follows | 3.846 | 18.1 | 5.219 |
| fs_cold_1.7 | 40.89 | 52.54 | 1.758 | 3.216 | 8.947 | 6.769 | 3.568 | 0.7897 | 0.8738 | follows | 3.809 | 71.14 | 5.14 |
| fs_cold_2.5 | 22.67 | 30.4 | 0.8981 | 1.501 | 3.951 | 3.116 | 1.161 | 0.3634 | 0.5125 | follows | 5.143 | 8.212 | 5.711 |
| sf_1.7 | 61.01 | 52.18 | 2.047 | 4.412 | 9.435 | 6.19 | 3.032 | 0.6089 | 0.8993 | follows | 3.834 | 21.28 | 5.349 |
| sf_2.5 | 31.41 | 34.41 | 1.055 | 1.893 | 4.304 | 3.177 | 1.149 | 0.3352 | 0.5609 | follows | 5.235 | 8.752 | 5.824 |
| fs_1.7 | 46.58 | 65.99 | 1.79 | 2.956 | 9.153 | 7.292 | 3.618 | 0.7565 | 0.9263 | follows | 3.794 | 53.77 | 5.432 |
| fs_2.5 | 27.61 | 38.58 | 0.9642 | 1.565 | 4.355 | 3.555 | 1.352 | 0.3482 | 0.5717 | follows | 5.275 | 10.74 | 5.994 |
| ss_cold_lr | 53.45 | 50.48 | 2.167 | 4.957 | 10.98 | 7.564 | 3.996 | 0.8132 | 0.9469 | follows | 3.842 | 45.26 | 4.301 |
| ff_hot_hr | 31.42 | 41.4 | 0.9993 | 1.62 | 4.277 | 3.45 | 1.3 | 0.328 | 0.5876 | follows | 5.125 | 10.83 | 7.3 |

The level shifter falls within 1.5 ns, starts from the precharged rail and keeps its gates under 5.5 V everywhere (5.44 V at ff_cold and 2.5 V is the closest). The transfer stage's tau_on stays within 10 ns, and every pull-up segment is off at least 0.33 ns before the first pull-down segment turns on.

## 9 Misses

The booster's on-resistance at fs, -40 C and 1.7 V is 71.1 ohm (schematic block bench) against the 55 ohm of its row in signoff/booster.toml. The booster was widened from 350 um to 420 um so that it holds 55 ohm at fs and 27 C (53.8 ohm), and holding it at fs and -40 C as well would take about 550 um, which adds pump-node capacitance and back-conduction at every corner. The whole circuit absorbs it, with VOUT of 3.189 V at fs_cold and 1.7 V, so it is listed in signoff/pending rather than mended.

The plate ramps and the rising plate's end miss their budgets at every crossing, as at the locked corners (signoff/pending, plate_ramp and plate_rise_end). The worst end is 18.96 ns at ss_cold_lr and 1.7 V, against 18.4 ns at ss_cold. The final plate devices exceed their 55 ohm budget, which is stated at ss_cold, at the hot and fs crossings at 1.7 V (75.3 ohm pull-down at ss_hot), and ss_hot gives the lowest VOUT of every run.

## 10 Not run

The bounce bench was not run with mismatch at any crossing, and the start-up bench was run at 1.7 V only.
