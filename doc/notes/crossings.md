# Corner crossings

## 1 Finding

Kordo meets every row of the specification at the corner crossings. The worst cases are VOUT of 3.149 V at ss, 85 C and 1.7 V, a start-up of 2.74 us at fs, -40 C, a reverse charge of 0.491 pC at sf, -40 C and 2.5 V, and 73.1 % efficiency at ff, 85 C and 2.5 V. The plate_lead row holds everywhere, with 1.637 ns at fs, -40 C and 2.5 V as the lowest and 1.600 ns in the worst mismatch sample there, where release 1 read 1.13 ns. Two figures that no binding row holds at the crossings are missed, as section 7 lists: the bounce ratio at sf (0.605, whose row binds at tt alone) and the drawn booster's on-resistance at fs, -40 C and 1.7 V.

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

At 2.5 V, ff_hot_low is the locked ff_hot corner, and at 1.7 V it is the corner that the specification names (fast and hot at low supply). Every figure below comes from `make crossings` (`tclsh scripts/crossings.tcl`), whose whole-circuit part is `signoff sim bench/records/crossings.toml BENCH --corner CORNERS --at vdd=V --at iload=5e-4 --samples 0 -j 2`, on commit 1353e25, with the widened booster and the pull-up start resistor. The bounce bench runs at 2.5 V and 0.5 mA at every crossing, and the steady bench at fs_cold over the eight fixed-seed mismatch samples of the bounce_ratio_mismatch row (`--samples 8`, seeds 1 to 8 from the kit's fs_mm section) and once without mismatch. Those samples share their seeds with that row but need not share its device draws, because the two decks hold different instances. The whole record took about 32 minutes with three simulations at once.

The record exits non-zero and names every case whose run failed, printed no number or lacks a figure, and its table in build/records/crossings/table.txt writes such a case as missing. A subset runs with `--only`, `--corners` and `--benches`, for example `tclsh scripts/crossings.tcl --only bounce --corners fs --out build/records/trial`, and `--table` reads the runs already in the folder without simulating. `--samples` sets the number of mismatch samples for a trial. Every simulation runs on one thread, two at once unless `--jobs` asks for three.

## 3 Whole circuit at 2.5 V

The table gives the steady bench at 2.5 V and 0.5 mA. Charges are per edge (worst edge of the last microsecond), iin is the mean supply current with the load, ramps are 10 % to 90 %, and times run from the clock edge. The limits are given in section 5.

| Corner | VOUT (V) | Reverse charge (pC) | MA path (pC) | Back-conduction (pC) | iin (mA) | Efficiency (%) | Lead (ns) | Rise (ns) | Fall (ns) | First motion (ns) | Rise end (ns) | Break (ns) | Race (ns) | Pump max (V) | Device max (V) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ss_hot | 4.768 | 0.4362 | 4.954 | 0.9782 | 1.293 | 73.74 | 1.931 | 2.782 | 3.477 | 3.375 | 8.497 | 1.496 | 2.634 | 4.998 | 4.857 |
| ff_cold | 4.82 | 0.4648 | 5.452 | 1.266 | 1.304 | 73.9 | 1.745 | 2.371 | 2.611 | 2.57 | 6.86 | 1.246 | 1.558 | 5.005 | 4.943 |
| ff_hot_low | 4.812 | 0.4232 | 5.727 | 1.447 | 1.316 | 73.13 | 1.86 | 2.655 | 3.27 | 3.011 | 7.89 | 1.38 | 1.876 | 4.995 | 4.875 |
| sf_cold | 4.799 | 0.4908 | 5.128 | 0.9522 | 1.293 | 74.21 | 2.029 | 2.443 | 2.602 | 2.747 | 7.208 | 1.34 | 1.971 | 5.009 | 4.978 |
| fs_cold | 4.801 | 0.4534 | 5.06 | 1.236 | 1.294 | 74.18 | 1.637 | 2.491 | 2.866 | 2.755 | 7.248 | 1.296 | 1.857 | 5.001 | 4.934 |
| sf | 4.795 | 0.4708 | 5.249 | 0.9572 | 1.298 | 73.89 | 2.107 | 2.584 | 2.898 | 2.979 | 7.737 | 1.402 | 2.084 | 5.003 | 4.928 |
| fs | 4.797 | 0.4297 | 5.203 | 1.266 | 1.3 | 73.81 | 1.684 | 2.66 | 3.233 | 3.001 | 7.808 | 1.365 | 2.044 | 4.997 | 4.894 |
| ss_cold_lr | 4.818 | 0.479 | 5.732 | 1.319 | 1.3 | 74.1 | 1.927 | 2.627 | 2.996 | 2.94 | 7.686 | 1.366 | 1.774 | 5.004 | 5.065 |
| ff_hot_hr | 4.77 | 0.4195 | 4.838 | 0.9748 | 1.3 | 73.38 | 1.83 | 2.575 | 3.094 | 2.983 | 7.731 | 1.377 | 2.456 | 4.996 | 4.824 |

## 4 Whole circuit at 1.7 V

The table gives the steady bench at 1.7 V and 0.5 mA.

| Corner | VOUT (V) | Reverse charge (pC) | MA path (pC) | Back-conduction (pC) | iin (mA) | Efficiency (%) | Lead (ns) | Rise (ns) | Fall (ns) | First motion (ns) | Rise end (ns) | Break (ns) | Race (ns) | Pump max (V) | Device max (V) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ss_hot | 3.149 | 0.3119 | 4.071 | 0.6192 | 1.196 | 77.41 | 3.36 | 5.316 | 6.22 | 6.355 | 15.1 | 2.747 | 5.271 | 3.384 | 3.468 |
| ff_cold | 3.213 | 0.3547 | 4.934 | 0.7855 | 1.209 | 78.2 | 3.396 | 4.747 | 4.76 | 4.984 | 12.65 | 2.326 | 3.439 | 3.399 | 3.601 |
| ff_hot_low | 3.202 | 0.3136 | 4.674 | 0.9453 | 1.211 | 77.77 | 2.949 | 4.446 | 5.452 | 5.103 | 12.67 | 2.249 | 3.722 | 3.388 | 3.452 |
| sf_cold | 3.179 | 0.3664 | 4.947 | 0.704 | 1.204 | 77.63 | 5.006 | 5.426 | 4.611 | 5.999 | 15.03 | 2.769 | 4.291 | 3.399 | 3.593 |
| fs_cold | 3.192 | 0.3373 | 4.442 | 0.5829 | 1.201 | 78.17 | 2.783 | 5.983 | 5.78 | 5.629 | 13.88 | 2.579 | 4.161 | 3.393 | 3.575 |
| sf | 3.178 | 0.347 | 4.659 | 0.6788 | 1.203 | 77.66 | 4.508 | 5.03 | 5.169 | 5.816 | 14.44 | 2.591 | 4.302 | 3.395 | 3.534 |
| fs | 3.185 | 0.3147 | 4.367 | 0.643 | 1.201 | 77.97 | 2.51 | 5.711 | 6.128 | 5.779 | 14.01 | 2.598 | 4.375 | 3.386 | 3.509 |
| ss_cold_lr | 3.196 | 0.3554 | 5.852 | 0.8266 | 1.212 | 77.58 | 4.242 | 6.987 | 6.283 | 6.64 | 16.49 | 3.02 | 4.176 | 3.394 | 3.609 |
| ff_hot_hr | 3.166 | 0.302 | 3.672 | 0.6243 | 1.198 | 77.75 | 2.871 | 4.124 | 4.972 | 4.984 | 12.16 | 2.21 | 4.704 | 3.391 | 3.399 |

The start-up bench at 1.7 V and 0.5 mA gives the figures below.

| Corner | VOUT, start-up (V) | t_start (us) |
|---|---:|---:|
| ss_hot | 3.149 | 2.432 |
| ff_cold | 3.213 | 2.234 |
| ff_hot_low | 3.202 | 2.142 |
| sf_cold | 3.179 | 2.332 |
| fs_cold | 3.192 | 2.74 |
| sf | 3.177 | 2.165 |
| fs | 3.185 | 2.635 |
| ss_cold_lr | 3.196 | 2.669 |
| ff_hot_hr | 3.166 | 2.052 |

## 5 Bounce

The table gives the bounce bench at 2.5 V and 0.5 mA, with Kordo's and the conventional doubler's die VDD bounce within 10 ns of a clock edge and over the whole cycle, and the time of each peak after its clock edge. Every peak lies inside the window, so the two ratios agree.

| Corner | Ratio | Whole-cycle ratio | Kordo (mV) | Conventional (mV) | Kordo, whole cycle (mV) | Conventional, whole cycle (mV) | Kordo peak (ns) | Conventional peak (ns) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| ss_hot | 0.5548 | 0.5548 | 24.79 | 44.68 | 24.79 | 44.68 | 9.73 | 8.951 |
| ff_cold | 0.5139 | 0.5139 | 25.36 | 49.35 | 25.36 | 49.35 | 8.226 | 7.343 |
| ff_hot_low | 0.5336 | 0.5336 | 19.23 | 36.03 | 19.23 | 36.03 | 9.123 | 8.569 |
| sf_cold | 0.5933 | 0.5933 | 31.26 | 52.68 | 31.26 | 52.68 | 8.35 | 7.478 |
| fs_cold | 0.3978 | 0.3978 | 23.45 | 58.95 | 23.45 | 58.95 | 8.388 | 7.69 |
| sf | 0.6054 | 0.6054 | 27.18 | 44.89 | 27.18 | 44.89 | 9.091 | 8.033 |
| fs | 0.404 | 0.404 | 20.28 | 50.19 | 20.28 | 50.19 | 8.995 | 8.353 |
| ss_cold_lr | 0.4729 | 0.4729 | 23.87 | 50.47 | 23.87 | 50.47 | 8.927 | 8.079 |
| ff_hot_hr | 0.5289 | 0.5289 | 23.86 | 45.11 | 23.86 | 45.11 | 8.949 | 8.241 |

## 6 Mismatch at fs_cold

The table gives the steady bench at fs_cold, 2.5 V and 0.5 mA in each of the eight mismatch samples and without mismatch.

| Sample | Lead (ns) | Reverse charge (pC) | Back-conduction (pC) |
|---|---:|---:|---:|
| none | 1.637 | 0.4534 | 1.236 |
| 1 | 1.609 | 0.4547 | 1.244 |
| 2 | 1.647 | 0.4537 | 1.234 |
| 3 | 1.611 | 0.4532 | 1.255 |
| 4 | 1.641 | 0.4532 | 1.243 |
| 5 | 1.601 | 0.4529 | 1.239 |
| 6 | 1.6 | 0.4531 | 1.243 |
| 7 | 1.627 | 0.453 | 1.234 |
| 8 | 1.614 | 0.4536 | 1.234 |

## 7 Against the limits

The table gives the worst case of each figure over all runs against its limit. The specification's rows come from the Kordo specification, section 6, the plate_lead, device_voltage and bounce rows from signoff/kordo.toml, and the remaining bounds from the plate-driver, transfer-stage and lead budgets of the design.

| Figure | Limit | Source of the limit | Worst case | Worst figure | Status |
|--------|-------|---------------------|------------|-------------:|--------|
| VOUT at 1.7 V, 0.5 mA | at least 3.1 V | specification | ss_hot | 3.149 V | met |
| t_start at 1.7 V, 0.5 mA | at most 10 us | specification | fs_cold | 2.74 us | met |
| reverse charge at 2.5 V | at most 2 pC | specification | sf_cold | 0.491 pC | met |
| efficiency at 2.5 V | at least 60 % | specification (typical only) | ff_hot_low | 73.1 % | met |
| largest PMOS gate voltage | at most 5.5 V | device_voltage row | ss_cold_lr, 2.5 V | 5.07 V | met |
| plate lead | at least 1.2 ns | plate_lead row | fs_cold, 2.5 V, sample 6 | 1.600 ns | met |
| back-conduction at 0.5 mA | at most 2 pC, the bound behind the lead row | lead sweep | ff_hot_low, 2.5 V | 1.45 pC | met |
| bounce ratio, windowed and whole cycle | at most 0.6 | bounce_ratio row (binding at tt only) | sf | 0.605 | missed at sf |
| race of UP, level shifter and GL | at least 0.5 ns | UP budget | ff_cold, 2.5 V | 1.56 ns | met |
| break before the falling plate moves | above 0 ns | turn-off budget | ff_cold, 2.5 V | 1.25 ns | met |
| rising and falling ramp | 4 ns to 6 ns | plate-driver budget (at tt) | ff_cold, 2.5 V | 2.37 ns | not met at 2.5 V, as at the locked corners |
| rising plate at 90 % | within 10 ns | plate-driver budget (at ss_cold) | ss_cold_lr, 1.7 V | 16.49 ns | not met at 1.7 V at any crossing |
| booster r_on at 1.7 V | at most 55 ohm | row of signoff/booster.toml | fs_cold | 71.1 ohm | missed at fs_cold |

The input current is given at 0.5 mA of load, so the idle-current row (no load, tt) does not apply to it. The pump node reaches at most 5.01 V, under the 5.5 V gate rating.

## 8 Block benches

Each block's shortest bench in bench/blocks ran through scripts/blockbench.tcl at every crossing, and the level shifter's start-up bench with it. sf, fs and fs_cold ran at 1.7 V and 2.5 V. These are schematic figures at the case's own supply.

| Case | Pull-up (ohm) | Pull-down (ohm) | t_d (ns) | Lead, stand-in pumps (ns) | Rise (ns) | Fall (ns) | UP set after mid-swing (ns) | PU off to PD on (ns) | Shifter fall (ns) | Shifter start-up | Shifter gate max (V) | Booster r_on (ohm) | tau_on (ns) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ss_hot | 62.4 | 79.57 | 2.58 | 3.243 | 10.92 | 8.124 | 3.898 | 0.3768 | 1.033 | follows | 3.764 | 41.48 | 6.223 |
| ff_cold | 22.7 | 28.89 | 1.23 | 1.575 | 4.376 | 3.13 | 0.9804 | 0.3331 | 0.484 | follows | 5.437 | 6.769 | 4.985 |
| ff_hot_low | 51.6 | 67.2 | 2.152 | 2.726 | 9.098 | 6.762 | 2.855 | 0.3258 | 0.8634 | follows | 3.81 | 26.21 | 5.02 |
| sf_cold | 56.56 | 43.66 | 2.824 | 4.778 | 10.83 | 7.175 | 3.357 | 0.5183 | 0.8703 | follows | 3.846 | 18.1 | 5.219 |
| fs_cold_1.7 | 40.89 | 55.5 | 2.282 | 2.774 | 10.14 | 7.616 | 4.062 | 0.7326 | 0.8738 | follows | 3.809 | 71.14 | 5.14 |
| fs_cold_2.5 | 22.67 | 32.11 | 1.215 | 1.506 | 4.611 | 3.502 | 1.184 | 0.3285 | 0.5125 | follows | 5.143 | 8.212 | 5.711 |
| sf_1.7 | 61.01 | 55.13 | 2.666 | 4.095 | 10.35 | 7.287 | 3.169 | 0.3506 | 0.8993 | follows | 3.834 | 21.28 | 5.349 |
| sf_2.5 | 31.41 | 36.35 | 1.441 | 1.851 | 4.981 | 3.579 | 1.149 | 0.2549 | 0.5609 | follows | 5.235 | 8.752 | 5.824 |
| fs_1.7 | 46.58 | 69.71 | 2.271 | 2.491 | 10.25 | 7.742 | 4.055 | 0.583 | 0.9263 | follows | 3.794 | 53.77 | 5.432 |
| fs_2.5 | 27.61 | 40.76 | 1.28 | 1.532 | 5.077 | 3.959 | 1.379 | 0.2495 | 0.5717 | follows | 5.275 | 10.74 | 5.994 |
| ss_cold_lr | 53.45 | 53.34 | 2.84 | 4.559 | 12.2 | 8.963 | 4.426 | 0.6768 | 0.9469 | follows | 3.842 | 45.26 | 4.301 |
| ff_hot_hr | 31.42 | 43.72 | 1.353 | 1.601 | 4.992 | 3.799 | 1.309 | 0.2374 | 0.5876 | follows | 5.125 | 10.83 | 7.3 |

The level shifter falls within 1.5 ns, starts from the precharged rail and keeps its gates under 5.5 V everywhere (5.44 V at ff_cold and 2.5 V is the closest). The transfer stage's tau_on stays within 10 ns, and every pull-up segment is off before the first pull-down segment turns on.

## 9 Misses

The bounce ratio at sf, 27 C and 2.5 V is 0.605 and at sf_cold 0.593, against the 0.6 that the specification binds at tt alone (and prints as a stretch row at the locked corners). At sf the PMOS is the weak device, so the rising plate ramps more slowly and Kordo's own bounce rises to 27.2 mV while the conventional doubler's falls to 44.9 mV. It was not mended, because the bounce is the subject of the plate-driver work against the conventional doubler's best timing (Kordo architecture, section 8.5), and it is listed in signoff/pending.

The booster's on-resistance at fs, -40 C and 1.7 V is 71.1 ohm (schematic block bench) against the 55 ohm of its row in signoff/booster.toml. The booster was widened from 350 um to 420 um so that it holds 55 ohm at fs and 27 C (53.8 ohm), and holding it at fs and -40 C as well would take about 550 um, which adds pump-node capacitance and back-conduction at every corner. The whole circuit absorbs it, with VOUT of 3.192 V at fs_cold and 1.7 V, so it is listed in signoff/pending rather than mended.

The plate ramps and the rising plate's end miss their budgets at every crossing, as at the locked corners (signoff/pending, plate_ramp and plate_rise_end). The worst end is 16.49 ns at ss_cold_lr and 1.7 V, against 15.6 ns at ss_cold. The final plate devices exceed their 55 ohm budget, which is stated at ss_cold, at the hot and fs crossings at 1.7 V (79.6 ohm pull-down at ss_hot), and ss_hot gives the lowest VOUT of every run.

## 10 Not run

The bounce bench was not run with mismatch at any crossing, and the start-up bench was run at 1.7 V only.
