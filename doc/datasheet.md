# Kordo voltage doubler datasheet

## 1 Description

Kordo is an on-chip cross-coupled switched-capacitor voltage doubler in SKY130 for a battery-powered microcontroller. It lifts a 1.7 V to 2.5 V supply to about twice that for analog-mux and sampling-switch gates, and gives 3.1 V or more at 0.5 mA from 1.7 V. Two 300 pF MIM flying capacitors are pumped in anti-phase at 5 MHz. Every device is a g5v0d10v5 transistor, a res_high_po resistor or a cap_mim_m3_1 capacitor, since VOUT reaches 5 V.

The doubler switches break-before-make with gate-slope reduction. A res_high_po resistor in series with each transfer-PMOS gate slows its turn-on, and a turn-off PMOS, driven from a level shifter on VOUT, ties that gate to VOUT and so bypasses the resistor. Both transfer devices are held off across every plate edge, and the plate edges themselves are ramped by divided drivers, with the falling plate leading the rising one by at least 1.2 ns at mid-swing. Against a conventional doubler built from the same blocks with the same plate driver, die VDD bounces about two fifths as much, the idle current is less than half, and the efficiency is higher. Against the conventional doubler's best plate timing the bounce advantage is gone (section 6).

The block diagram shows the signal flow from the clock to VOUT.

```
 CLK --> nonoverlap --PH1,PH2--> plate_driver L --PLATEL--||CFL--+ PUMPL
 EN  --> (clock gate)
                                 plate_driver R --PLATER--||CFR--+ PUMPR
                                   |  UPL,UPBL / UPR,UPBR        |
                                   v                             |
                            level_shifter L,R --LSL,LSR--+       |
                            (supply VOUT)                |       |
                                                         v       v
                                  booster (VDD to PUMPL, PUMPR, cross-coupled)
                                  transfer (PUMPL, PUMPR to VOUT: M4L, M4R,
                                            RGL, RGR, MAL, MAR)  --> VOUT
```

## 2 Pins

The macro has five pins, listed below.

| Pin  | Type   | Direction | Minimum | Maximum | Description |
|------|--------|-----------|--------:|--------:|-------------|
| CLK  | digital | input    | 0 V     | VDD     | 5 MHz clock, or 1 MHz in the low-power mode, 50 % duty |
| EN   | digital | input    | 0 V     | VDD     | high to run, low for standby, asynchronous to CLK |
| VDD  | supply | input     | 1.7 V   | 2.5 V   | battery supply, shared with the CPU |
| VSS  | ground | input     | 0 V     | 0 V     | ground and substrate |
| VOUT | supply | output    | 0 V     | 5.0 V   | doubled supply, on 500 pF of MIM outside the macro |

## 3 Operating conditions

The figures of section 4 hold under the conditions below. The bench feeds VDD through a 2 nH, 0.5 ohm package path onto 100 pF of on-die MIM decoupling, and CLK and EN each through 200 ohm with 1 ns edges. The load sinks its set current above 1 V and falls linearly to zero at 0 V.

| Parameter | Minimum | Typical | Maximum | Unit |
|-----------|--------:|--------:|--------:|------|
| Supply VDD | 1.7 | 2.1 | 2.5 | V |
| Temperature | -40 | 27 | 85 | C |
| Process corner | ss | tt | ff | |
| Clock frequency | 1 | 5 | 5 | MHz |
| Load current | 0 | 0.5 | 0.75 | mA |
| Output capacitance (outside the macro) | | 500 | | pF |
| Die decoupling on VDD | | 100 | | pF |

The signed-off corners are tt (tt, 2.1 V, 27 C), ss_cold (ss, 1.7 V, -40 C, high resistance, low capacitance) and ff_hot (ff, 2.5 V, 85 C, low resistance, high capacitance). A row that names a supply runs at that supply at every corner.

## 4 Electrical characteristics

Every figure in this section comes from `signoff run signoff/kordo.toml` on the circuits of commit 40911d8, unless a column says otherwise. In that run every leaf cell (level shifters, booster, transfer stage, plate drivers, non-overlap generator and flying capacitors) is simulated from its extracted layout (capacitance only, each MOS's parallel fingers merged), and only the wires between cells are estimated loads. The source column reads "extracted" for such runs. Sign-off itself calls the bounce rows schematic figures, because the conventional doubler's transfer stage is not drawn. The table gives the specification's rows (Kordo specification, section 6) at each signed-off corner.

| Parameter | Conditions | Limit | tt | ss_cold | ff_hot | Source |
|-----------|------------|------:|---:|--------:|-------:|--------|
| VOUT | VDD 1.7 V, 0.5 mA | at least 3.1 V | 3.180 V | 3.152 V | 3.200 V | extracted |
| Start-up, 0 V to 90 % of VOUT | VDD 1.7 V, 0.5 mA | at most 10 us | 2.28 us | 2.65 us | 2.14 us | extracted |
| Reverse charge per edge | VDD 2.5 V, 0.5 mA | at most 2 pC | 0.458 pC | 0.477 pC | 0.430 pC | extracted |
| No-load input current | VDD 2.5 V | at most 0.5 mA (tt) | 0.345 mA | 0.332 mA | 0.362 mA | extracted |
| Efficiency | VDD 2.5 V, 0.5 mA | at least 60 % (tt) | 72.0 % | 72.5 % | 71.3 % | extracted |
| Bounce ratio, windowed | VDD 2.5 V, 0.5 mA | at most 0.6 (tt; stretch elsewhere) | 0.426 | 0.396 | 0.489 | extracted, conventional transfer stage as schematic |
| Bounce ratio, eight mismatch samples | VDD 2.5 V, 0.5 mA, tt | at most 0.6 (stretch) | 0.425 to 0.442 | | | as above |
| Model VOUT against the transistors | corner supply, 0.5 mA | at most 3 % | 0.032 % | 0.980 % | 0.009 % | model against extracted |

The plate driver is timed so that both netlists' largest deviations of die VDD fall inside the 10 ns window or at its end, so the windowed and whole-cycle ratios agree within 0.001 at every corner (doc/notes/bounce_window.md). The project holds three more rows of its own, from the design review, which the table below gives at the same corners.

| Parameter | Conditions | Limit | tt | ss_cold | ff_hot | Source |
|-----------|------------|------:|---:|--------:|-------:|--------|
| Bounce ratio, whole cycle | VDD 2.5 V, 0.5 mA | at most 0.6 (tt) | 0.427 | 0.396 | 0.490 | extracted, conventional transfer stage as schematic |
| Largest PMOS gate voltage | VDD 2.5 V, no load | at most 5.5 V | 5.01 V | 5.11 V | 4.99 V | extracted |
| Plate lead at mid-swing | VDD 2.5 V, 0.5 mA | at least 1.2 ns | 2.386 ns | 2.384 ns | 2.329 ns | extracted |
| Plate lead at mid-swing | VDD 1.7 V, 0.5 mA | at least 1.2 ns | 4.683 ns | 5.926 ns | 3.896 ns | extracted |

The steady bench also gives the figures below, which no row binds. They are printed so that a change in the switching can be seen.

| Parameter | Conditions | tt | ss_cold | ff_hot | Source |
|-----------|------------|---:|--------:|-------:|--------|
| Input current | VDD 2.5 V, 0.5 mA | 1.332 mA | 1.317 mA | 1.350 mA | extracted |
| Input current | VDD 1.7 V, 0.5 mA | 1.226 mA | 1.221 mA | 1.233 mA | extracted |
| Efficiency | VDD 1.7 V, 0.5 mA | 76.3 % | 75.9 % | 76.3 % | extracted |
| Turn-off path charge per edge | VDD 2.5 V, 0.5 mA | 5.58 pC | 5.14 pC | 6.11 pC | extracted |
| Booster back-conduction per edge | VDD 2.5 V, 0.5 mA | 0.95 pC | 0.78 pC | 1.23 pC | extracted |
| Booster back-conduction per edge | VDD 2.5 V, no load | 2.32 pC | 1.85 pC | 2.92 pC | extracted |
| Plate ramp, rising and falling (10 % to 90 %) | VDD 2.5 V, 0.5 mA | 3.00, 3.27 ns | 2.97, 3.01 ns | 3.00, 3.53 ns | extracted |
| First plate motion after the clock edge | VDD 2.5 V, 0.5 mA | 3.20 ns | 3.16 ns | 3.20 ns | extracted |
| Rising plate at 90 %, after the clock edge | VDD 1.7 V, 0.5 mA | 16.1 ns | 18.4 ns | 14.4 ns | extracted |
| Die VDD bounce, Kordo and conventional | VDD 2.5 V, 0.5 mA | 20.9, 48.9 mV | 24.4, 61.6 mV | 18.1, 37.0 mV | extracted, conventional transfer stage as schematic |
| Die VDD bounce over the whole cycle, Kordo and conventional | VDD 2.5 V, 0.5 mA | 20.9, 48.9 mV | 24.4, 61.6 mV | 18.1, 37.0 mV | as above |
| Time of the largest deviation after the clock edge, Kordo and conventional | VDD 2.5 V, 0.5 mA | 10.02, 9.27 ns | 9.78, 9.00 ns | 10.11, 9.43 ns | as above |

The normalised load at the specification point is I_norm = I_load / (C_f f) = 0.5 mA / (300 pF x 5 MHz) = 0.33. The output resistance that the model takes from the transistors at the corner supply is 319 ohm at tt, 459 ohm at ss_cold and 277 ohm at ff_hot (same run), against the specification's estimate of about 330 ohm for the flying capacitors' slow-switching resistance alone (Kordo specification, section 3). V_oc lies 48 mV to 52 mV below 2 VDD, so the pair is a straight-line fit from no load to 1 mA, not a split of the losses.

### 4.1 Enable, standby and the 1 MHz clock

EN is taken by a clock gate at the CLK pin on the falling CLK edge, so the pump stops and restarts only with whole phases. With EN low the right plate stays up and its transfer device holds VOUT, and CLK may keep running. The table gives the rows of the modes from the same run as above (doc/notes/enable.md), with every cell extracted.

| Parameter | Conditions | Limit | tt | ss_cold | ff_hot | Source |
|-----------|------------|------:|---:|--------:|-------:|--------|
| Standby supply current | VDD 2.5 V, no load, EN low, CLK at 5 MHz | at most 1 uA | 0.437 uA | 0.431 uA | 0.460 uA | extracted |
| Wake time, VOUT within 10 mV of its settled value | VDD 1.7 V, 0.5 mA applied as EN rises after 20 us of standby | at most 1 us | 0.57 us | 0.57 us | 0.57 us | extracted |
| Shortest plate phase over EN edges | VDD 2.5 V, 0.5 mA, EN edges 0.5 ns before and after each CLK edge, at the gate's aperture and mid-phase | at least 95 ns | 97.29 ns | 97.29 ns | 97.35 ns | extracted |
| Reverse charge per edge over EN edges | as above | at most 2 pC | 0.458 pC | 0.477 pC | 0.430 pC | extracted |

Of the standby current, 0.42 uA to 0.43 uA flows in the non-overlap generator, whose drawn clock gate toggles its own wiring with CLK, against 0.08 uA to 0.11 uA on the schematic. The 1 MHz idle current runs at tt alone, where its row binds.

A microcontroller may slow CLK to 1 MHz while the load stays at or below 0.1 mA. The table gives that mode from the same run.

| Parameter | Conditions | Limit | tt | ss_cold | ff_hot | Source |
|-----------|------------|------:|---:|--------:|-------:|--------|
| VOUT | VDD 1.7 V, 0.1 mA, CLK at 1 MHz | at least 3.1 V | 3.224 V | 3.201 V | 3.241 V | extracted |
| No-load input current | VDD 2.5 V, CLK at 1 MHz | at most 0.1 mA (tt) | 0.069 mA | | | extracted |

## 5 Load and maximum load

VOUT and efficiency against load come from the steady bench at each corner, one run a point, from `make curves` on commit 8dfc099, with the three drawn blocks extracted. Those circuits precede the widened booster, the pull-up start resistor, the drawn cells and the retimed plate driver. VOUT at 1.7 V and 0.5 mA reads 3.152 V at ss_cold in section 4 against 3.160 V in the sweep, and the sweep was not rerun. The table gives the figures behind the curves of section 8. A run that did not settle (mean VOUT drifting 2 mV or more between its last two microseconds) gives no figure, and the table says so.

| Corner | VDD | 0 mA | 0.25 mA | 0.5 mA | 1 mA | 1.5 mA | 2 mA |
|--------|----:|-----:|--------:|-------:|-----:|-------:|-----:|
| tt, VOUT | 2.1 V | 4.158 V | 4.078 V | 3.998 V | 3.836 V | 3.669 V | 3.491 V |
| tt, efficiency | 2.1 V | | 64.7 % | 76.5 % | 81.8 % | 81.4 % | 79.1 % |
| tt, VOUT | 1.7 V | 3.362 V | 3.275 V | 3.185 V | 2.991 V | not settled | not settled |
| ss_cold, VOUT | 1.7 V | 3.358 V | 3.261 V | 3.160 V | 2.894 V | not settled | not settled |
| ss_cold, efficiency | 1.7 V | | 68.4 % | 77.9 % | 78.4 % | | |
| ff_hot, VOUT | 2.5 V | 4.952 V | 4.883 V | 4.813 V | 4.672 V | 4.530 V | 4.387 V |
| ff_hot, efficiency | 2.5 V | | 59.5 % | 73.2 % | 81.2 % | 82.6 % | 82.0 % |
| ff_hot, VOUT | 1.7 V | 3.365 V | 3.285 V | 3.203 V | 3.031 V | 2.831 V | not settled |

At 1.7 V the doubler stops regulating between 1.0 mA and 1.5 mA. As VOUT falls, the transfer devices lose the gate drive VOUT - VDD that turns them on, so their resistance rises and VOUT falls further. Before that, each pump node rises further above VOUT as the load grows, and the drain-to-well diodes of the transfer PMOS begin to conduct into the substrate (section 9). Conduction is taken to start where a pump node passes VOUT by 0.5 V, at about 0.93 mA at ss_cold and 1.15 mA at tt from 1.7 V. The maximum load is therefore rated at 0.75 mA, below that onset at every signed-off corner, and VOUT stays at 3.1 V or more only up to about 0.6 mA at ss_cold and 1.7 V.

## 6 Comparison with the conventional doubler

The conventional doubler is the same netlist with a plain transfer stage, with no gate resistor and no turn-off PMOS, and it shares every other block, the plate driver included. The table gives both at tt and VDD 2.5 V, with every cell extracted and the plain transfer stage as a schematic. The bounce figures come from the bounce bench of `signoff run signoff/kordo.toml` on the circuits of commit 40911d8 and Kordo's supply figures from its steady bench in the same run, and the conventional doubler's supply figures from `signoff sim bench/records/comparison.toml conventional --corner tt --at vdd=2.5 --at iload=0,5e-4` on the same commit.

| Parameter | Conditions | Kordo | Conventional | Ratio |
|-----------|------------|------:|-------------:|------:|
| Die VDD bounce, windowed | 0.5 mA | 20.9 mV | 48.9 mV | 0.426 |
| Die VDD bounce, whole cycle | 0.5 mA | 20.9 mV | 48.9 mV | 0.427 |
| No-load input current | no load | 0.345 mA | 0.891 mA | 0.39 |
| Efficiency | 0.5 mA | 72.0 % | 52.6 % | |
| VOUT | 0.5 mA | 4.793 V | 4.646 V | |

The shared plate driver could suit Kordo and not the conventional doubler. The conventional doubler's bounce was therefore swept over its plates' ramp and lead, in copies of the plate driver, at tt, 2.5 V and 0.5 mA with every block as a schematic (doc/notes/fairness.md, `make fairness` on commit 1353e25). Its bounce moves by a factor of ten over that sweep, and the product setting of that commit lies near its worst. The sweep ran before the cells were drawn and the plate driver retimed, and it has not been rerun. The table gives Kordo's bounce at the product setting (22.6 mV on schematics) against the conventional doubler's lowest values.

| Conventional reference | Conventional bounce | Ratio |
|------------------------|--------------------:|------:|
| product setting, the specification's comparison | 48.5 mV | 0.467 |
| lowest windowed figure with its peak inside the 10 ns window | 22.0 mV | 1.03 |
| lowest whole-cycle figure | 22.0 mV | 1.03 |
| lowest windowed figure (peak at 12.2 ns, after the window) | 5.0 mV | 4.56 |

Against a conventional doubler whose plate driver is tuned for it, Kordo's bounce is therefore no lower. The specification's bounce row compares the two netlists with the same driver, and it is met. The lower bounce ratio against the conventional doubler's best is not met and is listed as open (section 11). The sweep measured the bounce only, so the conventional doubler's idle current and efficiency with a driver tuned for it are not known.

## 7 Real-number model

The real-number SystemVerilog model (model/kordo_model.sv) represents the doubler as an open-circuit voltage behind an output resistance, delivering its charge in packets at twice the clock frequency into the output capacitance and the pumping flying capacitor, with the quiescent current and a decaying die VDD bounce at each clock edge. Each packet corrects the error of VOUT at the clock edge through the larger of R_out and the flying capacitor's slow-switching resistance, so a load step recovers as the transistors do. Its parameters come from transistor runs at the same corner at no load and 1 mA, with the flying capacitor's value from a charged copy of one array, and its VOUT at 0.5 mA is compared with a third transistor run (section 4). The model carries EN as the clock gate does: a half cycle pumps only when it starts with an edge of the gated clock, and in standby the model delivers no charge and draws the standby current of a fourth transistor run at the same corner (0.071 uA at tt, 0.054 uA at ss_cold and 0.115 uA at ff_hot at the corner supply, CI run of commit a8bff09). model_agreement read 0.030 %, 0.976 % and 0.013 % in that run. doc/notes/model.md gives its equations and the source of each parameter.

A step of the load from 0.5 mA to 1 mA was run in the transistors (drawn core extracted) and in the model at each corner's supply, from `make loadstep-compare` on commit 1353e25. The table gives the step of the cycle mean, the time to settle within 1 mV and the factor by which the error shrinks each half period.

| Corner | Step, model and transistors | Settling to 1 mV, model and transistors | Decay per half period, model and transistors |
|--------|-----------------------------|-----------------------------------------|----------------------------------------------|
| tt | 161.4, 162.7 mV | 1.15, 1.15 us | 0.625, 0.626 |
| ss_cold | 229.4, 260.2 mV | 1.55, 2.55 us | 0.692, 0.803 |
| ff_hot | 140.4, 141.2 mV | 1.15, 1.15 us | 0.625, 0.625 |

At tt and ff_hot the flying capacitor sets the recovery, and the model follows the transistors. At ss_cold the transistors' output resistance grows with load, so the model's straight line through no load and 1 mA gives a step 12 % short that settles about 1.0 us early.

The model carries the records that are too long for transistor runs. The table gives the load steps of `make loadstep` (0 to 0.5 mA, to 1 mA and back to 0 over 1.4 ms) on commit 004b4da. Each settled level lies within 0.1 mV of V_oc - R_out I_load.

| Corner | VOUT at 0, 0.5, 1 mA | Settling to 1 mV after a step | Largest excursion, ripple included |
|--------|----------------------|------------------------------:|-----------------------------------:|
| tt | 4.158, 3.997, 3.836 V | 1.1 us to 1.3 us | 322 mV |
| ss_cold | 3.358, 3.126, 2.894 V | 1.5 us to 1.7 us | 465 mV |
| ff_hot | 4.952, 4.812, 4.673 V | 1.1 us to 1.3 us | 280 mV |

The output spectrum at 0.5 mA (`make spectrum`, commit 004b4da) holds the ripple at twice the clock frequency and its harmonics. The 10 MHz line reads -38.2 dBV in the model against -37.5 dBV in the transistors at tt, -38.2 against -36.1 dBV at ss_cold and -38.9 against -38.6 dBV at ff_hot. From 20 MHz up the model reads up to 32 dB below the transistors, so it is used for the fundamental only. Nothing appears at the clock frequency itself. ngspice's devices are silent in transient, so these runs have no noise floor, and a noise figure could only be an estimate from a .noise analysis, which was not run.

## 8 Curves

The curves below come from the runs named in sections 5 to 7. Each picture names the script that generated it and its runs.

![VOUT against load](plots/vout_load.png)

![Efficiency against load](plots/efficiency_load.png)

![Start-up from 0 V at 1.7 V and 0.5 mA](plots/startup.png)

![Die VDD of Kordo and of the conventional doubler over one clock cycle](plots/die_vdd.png)

![Load steps, model](plots/load_step.png)

![Output spectrum at 0.5 mA, model with the transistors' harmonics](plots/spectrum.png)

## 9 Reliability

Every gate-source and gate-drain voltage stays at or below 5.11 V at 2.5 V at the three corners (section 4), and at or below 4.97 V at the crossings (doc/notes/crossings.md), against the 5.5 V rating of the g5v0d10v5 devices. The pump nodes reach 5.09 V at most (the steady bench of section 4, no load at ff_hot).

Each p+ drain in the VOUT well is the emitter of a vertical PNP into the substrate. With the kit's pnp_05v5 placed at each of them (doc/notes/substrate.md, `make substrate` on commits ca7c8e4 and 98fd90c, every block as a schematic), the table gives the substrate charge of a start-up at 1.7 V and 0.5 mA and of steady operation at 2 mA.

| Case | Corner | Substrate charge | Lowest pump voltage |
|------|--------|-----------------:|--------------------:|
| start-up, whole | tt | 1.20 nC | -0.38 V |
| start-up, whole | ss_cold | 1.39 nC | -0.45 V |
| start-up, first clock edge | tt | 194 pC | |
| steady, 0.5 mA, 1.7 V, per edge | tt | 0.70 pC | |
| steady, 2 mA, 2.5 V, per edge | tt | 5.9 pC | 2.23 V |
| steady, 2 mA, 1.7 V, per edge (VOUT collapsed) | tt | 111 pC | -0.15 V |

The figures count the PNP collector current alone. The PMOS models keep their own drain diodes, which share the forward current, so the real substrate charge may be up to twice the printed one. Most of the start-up charge flows in the first clock edges, while the pump nodes precharge VOUT through the drain-to-well diodes. The start-up charge is above the 1 nC that the design review allows, so switching the transfer wells to the higher of pump node and VOUT is needed. A schematic trial of that switching (`make substrate-wells`) halves the printed charge, to 0.65 nC at tt and 0.68 nC at ss_cold. The change to the drawn transfer stage has not been made, and it is listed as open (section 11). The VSS p+ ring around the VOUT well and the VDD n-well ring between it and every NMOS collect the substrate current in the meantime.

## 10 Area and layout

Every leaf cell is drawn by layout/core.tcl from the kit's device generators, with common-centroid gate resistors in the transfer stage and equal delay-line units in the plate driver and the non-overlap generator, and each passes DRC and LVS alone (doc/notes/layout.md). The table gives the drawn areas, from `signoff run` of each cell's configuration on commit 21aa347, and on commit 40911d8 for the plate driver and the non-overlap generator.

| Part | Outline | Area | Count in the macro |
|------|---------|-----:|-------------------:|
| level shifter | 12.33 um x 35.92 um | 442.9 um2 | 2 |
| booster | 28.10 um x 41.52 um | 1166.7 um2 | 1 |
| transfer stage | 38.22 um x 74.48 um | 2846.6 um2 | 1 |
| plate driver | 127.32 um x 51.35 um | 6537.9 um2 | 2 |
| non-overlap generator | 67.71 um x 32.43 um | 2195.8 um2 | 1 |
| flying capacitor, 11 x 15 MIM units of 30 um x 30 um | 386.53 um x 489.47 um | 189,194.8 um2 | 2 |
| cells of the macro, each counted as often as it is placed | | 398,560 um2 | |

The flying capacitors take 95.0 % of the cells' area. The wires between cells and the supply ring are not drawn yet, so the macro's outline is not known. The 500 pF output capacitor and the 100 pF of die decoupling are outside it. The pictures show the five logic and switch cells, then one flying capacitor.

![Drawn cells: level shifter, booster, transfer stage, non-overlap generator, plate driver](plots/core_layout.png)

![Drawn flying capacitor](plots/flying_cap_layout.png)

## 11 Verification status

signoff/pending lists every row not yet met and every part not yet built, each with its figure and reason, and CI prints it. At this release it holds the following items.

| Item | Figure | Target |
|------|--------|--------|
| substrate_wells | 1.20 nC (tt) and 1.39 nC (ss_cold) of substrate charge per start-up, release 1 count | at most 1 nC, with the transfer wells switched in the drawn stage |
| overload_rated_load | the 10 ohm short and its recovery not run; rated load 0.75 mA from release 1 | every device within 5.5 V, VOUT back at 3.1 V within 10 us |
| bounce_best_timing | 1.03 against the conventional doubler's lowest in-window and whole-cycle bounce | at most 0.6 |
| plate_driver:spec:ron_pulldown | 56.6 ohm at ss_cold with the diffusion contacts extracted | at most 55 ohm |
| conventional_transfer_drawn | the conventional doubler's transfer stage is a schematic in the bounce rows | drawn like Kordo's |
| crossing_booster_ron | 71.1 ohm at fs, -40 C, 1.7 V | at most 55 ohm |
| crossing_modes | standby, EN-edge and 1 MHz benches not run at the crossings | run at the crossings and met |
| crossing_back_conduction | 2.92 pC at ff_hot, 2.5 V, no load | at most 2 pC |
| plate_ramp | 2.97 ns to 3.53 ns | 4 ns to 6 ns (plan) |
| plate_rise_end | 18.4 ns at ss_cold, 1.7 V | within 10 ns (plan) |
| model_records | load step at ss_cold 12 % short of the transistors' and settling 1.0 us early; harmonics above 20 MHz up to 32 dB low | compared and matched |

The corners were crossed outside CI at ss 85 C, ff -40 C, ff 85 C at 1.7 V, sf, fs (27 C and -40 C) and with the passive corners swapped, with the bounce bench at each and eight mismatch samples at fs and -40 C (doc/notes/crossings.md, `make crossings` on commit 40911d8, every leaf cell extracted). Every row of the specification holds there, with VOUT of 3.144 V at ss and 85 C as the lowest, a plate lead of at least 1.99 ns and a bounce ratio of at most 0.518. Three planted faults are caught by `signoff run` (CI run of commit 1353e25): a flying capacitor at half its size (the vout row, 3.081 V at ss_cold; in release 1 the same patch raised the model's R_out at tt from 322 ohm to 430 ohm and its ripple at 1 mA from 90 mV to 140 mV, from `signoff sim signoff/kordo.toml model --corner tt` on a patched copy of commit 7dd0f49), the left turn-off PMOS wired across its gate resistor in the layout and schematic alike (the reverse_charge row, 31.0 pC to 37.1 pC per edge), and a gate-resistor segment shorted by metal in the layout (LVS of the transfer stage). With every cell drawn (`signoff run` on the circuits of commit 40911d8) the first reads 3.076 V at ss_cold and the second 32.9 pC to 38.9 pC per edge, and each new cell's configuration plants a layout fault that LVS catches: a shorted delay-line resistor in the plate driver, a shorted dead-time resistor in the non-overlap generator and a flying capacitor drawn one row of units short. The macro holds no synthesised logic, so no logic bench or logic fault applies.
