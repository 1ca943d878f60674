# Switches and level shifter

## 1 Design

The booster is a cross-coupled pair of nfet_g5v0d10v5 devices (XM1L, XM1R) from VDD to the pump nodes, with the bulk at VSS. The transfer stage holds the pfet_g5v0d10v5 pair XM4L and XM4R in n-wells at VOUT. Each transfer gate reaches the opposite pump node through a res_high_po resistor (RGL, RGR), and a turn-off PMOS (XMAL, XMAR) in parallel with the resistor shorts it while its level shifter output is low. Each resistor is two equal segments of 1.41 um by 14 um, which the layout interleaves with the other side's in ABBA order. The resistor bodies lie over the VOUT n-well, so their substrate terminal is VOUT. The conventional transfer stage holds the same XM4L and XM4R with each gate tied straight to the opposite pump node, and leaves LSL and LSR open.

The level shifter is a classical cross-coupled stage on VOUT. XMN1 and XMN2 pull QB and Q down from the VDD-domain inputs, XMP1 and XMP2 are the cross-coupled loads, and one inverter on VOUT (XMPO, XMNO) drives OUT from QB, so OUT follows IN. Neither state has a DC path from VOUT. Every node stays between VSS and VOUT apart from coupling spikes, so no gate oxide sees much more than VOUT.

## 2 Sizing

Every switch is sized at ss_cold at the bias it sees in use (Kordo architecture, section 4), with L at the 0.5 um minimum. The arithmetic below scales the ss_cold figures of section 3.

- XM1 reads 54.3 ohm at 350 um, which is 19.0 kohm um. The 55 ohm budget needs 345 um, so ten fingers of 35 um were used first. At fs, 27 C and 1.7 V, where the NMOS is weakest, 350 um reads 64.5 ohm (22.6 kohm um), so twelve fingers of 35 um (420 um) are used. They read 53.8 ohm there and 45.3 ohm at ss_cold (`tclsh scripts/blockbench.tcl booster_ron fs vdd=1.7`, schematic). The drawn cell reads 13.8 ohm, 45.4 ohm and 10.8 ohm at tt, ss_cold and ff_hot (`signoff run signoff/booster.toml`, commit f2056dd), 54.0 ohm at fs, 27 C and 1.7 V, and 71.8 ohm at fs, -40 C and 1.7 V (`signoff sim bench/records/booster_crossings.toml booster_ron --corner fs,fs_cold`), extracted. No row binds the last, and holding 55 ohm there would take about 550 um.
- XM4 reads 54.7 ohm at 592 um, which is 32.4 kohm um. The budget needs 589 um, so sixteen fingers of 37 um are used. XM4 is held at its budget because the reverse charge race grows with its width.
- The effective gate capacitance C_G is 1.02 pF at tt and 0.96 pF at ss_cold. A tau_on of 6.5 ns at tt asks for 6.4 kohm. Two segments of about 10 squares each, at 325 ohm per square plus contact heads, give RG = 7.0 kohm at tt, so RG x C_G is 7.1 ns at tt and 7.4 ns at ss_cold.
- The MA budget of 0.1 ns over 0.96 pF allows 104 ohm. XMA reads 87.3 ohm at 420 um, so 352 um would just meet it. Twelve fingers of 35 um (420 um) give 0.084 ns. The margin is kept because the drain junction of XMA itself sits on the gate node and grows with it.
- The level shifter load is the gate of XMAL (420 um by 0.5 um, an estimated 0.9 pF with overlap) plus 20 fF of wire. XMPO and XMNO are sized to move it in well under 1.5 ns at ss_cold, and the latch devices are sized to switch QB, the buffer gate, within about 0.4 ns.

The device sizes are listed in the table below.

| Block | Device | W (um) | Fingers | Reason |
|-------|--------|--------|---------|--------|
| booster | XM1L, XM1R | 420 | 12 | 55 ohm at VGS 1.4 V, VSB 1.7 V, fs at 27 C |
| transfer | XM4L, XM4R | 592 | 16 | 55 ohm at VSG 1.4 V, ss_cold, and no stronger |
| transfer | RGL, RGR | 1.41 (L 14 each) | 2 segments | tau_on near 6.6 ns at tt |
| transfer | XMAL, XMAR | 40 | 1 | small, because its gate charge kicks both pump nodes at every shifter edge (section 6) |
| level_shifter | XMN1, XMN2 | 30 | 2 | overpower XMP at VGS 1.7 V against VSG 3.4 V |
| level_shifter | XMP1, XMP2 | 10 | 1 | lift QB quickly, small enough to be overpowered |
| level_shifter | XMPO | 12 | 1 | OUT to 90 % of VOUT within 1.5 ns at ss_cold, 40 um MA load |
| level_shifter | XMNO | 6 | 1 | OUT to 10 % of VOUT within 1.5 ns at ss_cold, 40 um MA load |

## 3 Figures

Each figure is defined in the table below with its budget (Kordo architecture, section 4). At every corner the bench sets VOUT to 2 VDD - 0.3 V of that corner's own supply, so only ss_cold carries the budget bias of VDD 1.7 V and VOUT 3.1 V.

| Figure | Definition | Budget |
|--------|------------|--------|
| r_m1 | XM1L, gate at VOUT, source at VDD, bulk at VSS, 10 mV across | 55 ohm or less at ss_cold |
| r_m4 | XM4L, gate at VDD, source and well at VOUT, 10 mV across | 55 ohm or less at ss_cold |
| r_ma | XMAR, gate at 0 V, source at a pump node at VDD, well at VOUT, RGR current removed | none alone |
| r_g | RGL at DC | none alone |
| c_g | charge through RGL over the fall of GL by VDD, divided by that fall | none alone |
| tau_on | from the 50 % point of the PUMPR edge to GL at 63 % of its fall | 5 ns to 8 ns at tt, 10 ns or less at ss_cold |
| tau_rc | r_g x c_g | as tau_on |
| ma_rc | r_ma x c_g | 0.1 ns or less at ss_cold |
| delay_rise | IN at VDD/2 rising to OUT at 90 % of VOUT | 1.5 ns or less at ss_cold |
| delay_fall | IN at VDD/2 falling to OUT at 10 % of VOUT | 1.5 ns or less at ss_cold |
| iq_high, iq_low | mean VOUT supply current with IN high or low, settled | no static current |
| v_gate_max | largest gate-source or gate-drain voltage in the shifter at VOUT = 2 VDD | 5.5 V at VDD 2.5 V |
| startup_vout | VOUT at the input edge from which OUT follows IN at every later sample | none |
| startup_ok | 1 when OUT follows IN at the end of the ramp | 1 |

The figures of every corner are listed in the table below, for the first cut with XMAL and XMAR at 420 um and the shifter output at 50/25 um. Section 6 gives the committed sizes. They are schematic figures from block benches, with junction areas on every device and 20 fF of wire on the level shifter output only. They come from `tclsh scripts/blockbench.tcl switches CORNER` and `tclsh scripts/blockbench.tcl level_shifter CORNER` at each corner named.

| Figure | Unit | tt | ss_cold | ff_hot | sf | fs | ss_hot | ff_cold | ff_hot_low | ss_cold_lr | ff_hot_hr |
|--------|------|----|---------|--------|----|----|--------|---------|------------|------------|-----------|
| r_m1 | ohm | 16.6 | 54.3 | 13.0 | 14.2 | 20.0 | 49.8 | 8.1 | 31.5 | 54.3 | 13.0 |
| r_m4 | ohm | 23.7 | 54.7 | 18.3 | 26.8 | 21.3 | 47.2 | 13.5 | 36.7 | 54.7 | 18.3 |
| r_ma | ohm | 40.2 | 87.3 | 31.3 | 46.2 | 35.6 | 75.1 | 23.2 | 57.6 | 87.3 | 31.3 |
| r_g | kohm | 7.00 | 7.70 | 6.22 | 7.00 | 7.00 | 8.16 | 5.87 | 6.22 | 5.78 | 8.28 |
| c_g | pF | 1.019 | 0.958 | 1.082 | 1.019 | 1.023 | 0.977 | 1.058 | 1.020 | 0.959 | 1.079 |
| tau_on | ns | 6.62 | 6.83 | 6.36 | 6.61 | 6.66 | 7.45 | 5.78 | 5.93 | 5.13 | 8.45 |
| tau_rc | ns | 7.14 | 7.37 | 6.72 | 7.14 | 7.16 | 7.97 | 6.21 | 6.34 | 5.54 | 8.94 |
| ma_rc | ns | 0.041 | 0.084 | 0.034 | 0.047 | 0.036 | 0.073 | 0.025 | 0.059 | 0.084 | 0.034 |
| delay_rise | ns | 0.58 | 0.83 | 0.50 | 0.55 | 0.61 | 0.90 | 0.40 | 0.75 | 0.83 | 0.50 |
| delay_fall | ns | 0.69 | 0.98 | 0.63 | 0.70 | 0.69 | 1.08 | 0.52 | 0.93 | 0.98 | 0.62 |
| iq_high | nA | 0.060 | 0.009 | 4.17 | 0.368 | 0.018 | 0.542 | 0.020 | 2.60 | 0.009 | 4.17 |
| iq_low | nA | 0.037 | 0.009 | 2.26 | 0.199 | 0.016 | 0.296 | 0.027 | 1.40 | 0.009 | 2.26 |
| v_gate_max | V | 4.40 | 3.74 | 5.08 | 4.36 | 4.50 | 3.59 | 5.15 | 3.62 | 3.82 | 5.08 |
| startup_vout | V | 0.85 | 1.01 | 0.53 | 1.03 | 0.85 | 0.73 | 0.97 | 0.73 | 1.01 | 0.53 |
| startup_ok | | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

The conventional stage's XM4L reads the same on-resistance as r_m4 at every corner. Every budget is met at ss_cold and tt, with the largest gate voltage 5.15 V at ff_cold against 5.5 V.

## 4 Bench conditions

The switches bench reaches the internal gate nodes of the transfer stage by their flattened names (xgate.gr, xedge.gl). In the gate transient PUMPL rises and PUMPR falls by VDD together with 1 ns edges, LSL is at VOUT and LSR at 0 V, so c_g includes the Miller charge of the rising source, the drain junction of XMAL and the resistor's own capacitance. No wire load is placed on GL or GR.

The level shifter bench drives IN from the pulse source through one inverter and INB from IN through a second, each with a 20 um PMOS and a 10 um NMOS on VDD. The delays are taken from IN, the earlier input, so they include the 0.26 ns by which INB lags at ss_cold. Each output drives XMAL of a transfer stage whose pump nodes move 3 ns after the input edge, as they do after the dead time. Gate stress is taken on a second copy at VOUT = 2 VDD, which is 5.0 V at ff_hot and ff_cold. At ss_cold the worst case is XMP1 with Q 0.34 V below VSS, an undershoot that the falling INB couples through XMN2.

A first version took the static current on the working copy and read 0.57 nA with IN high at ss_cold, about 60 times the settled value. The cause was the slow fall of GL in the load after each pump edge. It couples through the overlap capacitance of XMAL into OUT, and XMPO supplies that charge for about 70 ns. The static current is therefore taken on the start-up copy once its VOUT is flat, where the load does not move.

The start-up copy ramps VOUT from 0.3 V to its working value over 2 us while IN toggles at 5 MHz, and samples OUT 95 ns after every clock edge. The resolution of startup_vout is one ramp step, 0.14 V at ss_cold and 0.22 V at ff_hot. Below that VOUT, OUT stays near VOUT in both states at ss_cold, so the turn-off PMOS gates sit at VOUT instead of following IN until VOUT has risen about one PMOS threshold.

## 5 Open points

At ff_hot_hr, tau_on is 8.45 ns and RG x C_G 8.9 ns, above the window that holds at tt and below the 10 ns bound. During start-up the turn-off PMOS gates sit at VOUT until the shifter follows IN, so XMAL and XMAR conduct only where a pump node rises a threshold above VOUT, and the start-up bench of the whole doubler must show that the precharge still works. Not yet run: the transfer stage's own gate stress at VDD 2.5 V, mismatch, extracted layout, wire loads on GL and GR, and the level shifter driven from the real non-overlap outputs.

## 6 Turn-off PMOS after the whole-circuit runs

In the whole doubler the 420 um turn-off PMOS raised the supply bounce above the conventional doubler's (ratio 1.08 at tt), because its gate charge is kicked into both pump nodes at every level shifter edge. MAL and MAR are therefore 40 um, and the shifter output inverter is 12/6 um for that load (doc/notes/bounce.md). MA on-resistance x C_G is then 0.73 ns at ss_cold, above the 0.1 ns budget, which is accepted because the reverse charge is set by the booster clamp rather than by MA (doc/notes/lead_window.md). The table below gives the committed stage at three corners, from the same block benches.

| Figure | Unit | tt | ss_cold | ff_hot |
|--------|------|---:|--------:|-------:|
| r_ma | ohm | 423 | 918 | 329 |
| c_g | pF | 0.864 | 0.800 | 0.929 |
| tau_on | ns | 5.49 | 5.57 | 5.36 |
| ma_rc | ns | 0.365 | 0.734 | 0.305 |
| delay_rise | ns | 0.38 | 0.57 | 0.33 |
| delay_fall | ns | 0.52 | 0.77 | 0.44 |
| v_gate_max | V | 4.69 | 3.84 | 5.12 |
| startup_ok | | 1 | 1 | 1 |

## 7 Turn-off PMOS tied to VOUT

Sections 2, 3 and 6 describe the first build, whose turn-off PMOS shorted the gate resistor to the opposite pump node. That PMOS could raise the outgoing gate only as fast as the rising pump node, which the booster clamps, so the outgoing device conducted backwards on every edge (7.06 pC to 10.76 pC). XMAL and XMAR now tie their gates to VOUT, with source and well on VOUT, and each is released by its own side's UP through its level shifter. With VSG = VOUT instead of VDD the device is about three times stronger for its width, so 100 um in four fingers meets the 0.1 ns budget, and its gate charge is drawn from VOUT through the level shifter instead of being kicked into the pump nodes.

The table below gives the revised stage from `tclsh scripts/blockbench.tcl switches CORNER`, schematic figures. t_off runs from LSR at half of VOUT to GR within 0.1 V of VOUT, with GR starting at VDD.

| Figure | Unit | tt | ss_cold | ff_hot |
|--------|------|---:|--------:|-------:|
| r_ma | ohm | 58.7 | 60.6 | 57.4 |
| c_g | pF | 0.882 | 0.819 | 0.948 |
| ma_rc | ns | 0.052 | 0.050 | 0.054 |
| t_off | ns | 0.217 | 0.222 | 0.221 |
| tau_on | ns | 5.63 | 5.72 | 5.48 |

The drawn transfer stage adds about 90 fF of wiring to each gate, mostly from the wide straps over the devices, so its extracted tau_on is 6.44 ns at tt, 6.61 ns at ss_cold and 6.21 ns at ff_hot (`signoff run signoff/transfer.toml`). Inside kordo the extracted stage raises the reverse charge at tt from 0.13 pC to 0.45 pC an edge, through the gate-to-drain wiring of the incoming device, against the 2 pC limit.

The level shifter now drives the 100 um XMAL. Its falling output takes 0.96 ns at ss_cold and 0.90 ns at sf and -40 C with VOUT = 2 VDD and VDD 1.7 V (`tclsh scripts/blockbench.tcl level_shifter ss_cold vout=3.4`, and sf_cold), against 1.5 ns.
