# Kordo non-overlap generator and plate drivers

## 1 Design

The non-overlap generator is a cross-coupled NAND pair on VDD. PH1 is the AND of the clock and a delayed complement of PH2, and PH2 the AND of the inverted clock and a delayed complement of PH1, each through one output inverter. Each feedback path runs from its phase output through an inverter, a res_high_po resistor of about 8.5 kohm (0.35 um by 8.5 um) into a 10 um by 10 um MIM capacitor of about 200 fF, and two more inverters. Gate delays alone spread about 3 to 1 over process, supply and temperature, which is more than the 2 ns to 6 ns dead-time window allows. The resistor and capacitor corners move in opposite directions, so the RC product holds within a few per cent, and t_d spreads only 2.1 to 1. The clock enters a 1 um by 2 um inverter, which feeds the PH2 gate directly and the PH1 gate through one more inverter. LSB is driven from CLK itself and LSA from the first inverter, so each level-shifter edge arrives before the outgoing phase falls. The LSB inverter adds 7 um of gate to CLK, which costs a few picoseconds behind the 200 ohm source.

The plate driver has a three-inverter chain to a 310 um PMOS pull-up and a two-inverter chain to a 70 um NMOS pull-down, both at L = 0.5 um. Each final device is 53 ohm at ss_cold (1.7 V, -40 C) with its gate at the far rail, against the 55 ohm budget of the Kordo architecture, section 4. In each predriver only the turn-on device is weak, so turn-off is fast and the break-before-make gap within one driver is t_d plus the difference between the slow turn-on and fast turn-off chains. No gate resistor is used, so the same driver serves the conventional netlist.

At the PH1 edge the left pull-up chain and the right pull-down chain start together. The pull-up chain ends with an NMOS-driven ramp of the PMOS gate, the pull-down chain with a PMOS-driven ramp of the NMOS gate, so N against P skew and the higher PMOS threshold at 1.7 V would move the two plates apart. To balance them, each chain carries one slow NMOS-driven and one slow PMOS-driven turn-on edge. In the pull-up chain a 5 um PMOS charges the 26 um gate load of the last predriver, and a 12 um NMOS then pulls the PMOS gate down. In the pull-down chain a 2.5 um NMOS discharges the 17 um gate load of the last predriver, and a 7 um PMOS then pulls the NMOS gate up. The lead delta was set by the sizes of these four devices and of the input inverters, over the corners and supplies of table 1.

## 2 Figures

Table 1 lists schematic figures from the block benches plates and plate_ron, one run of each at eight corners of the block-bench runner. The sf and fs corners were also run with the supply set to 1.7 V and 2.5 V (plate bench only). The plate bench drives CLK through 200 ohm with 1 ns edges, loads each plate with a 300 pF cap_mim_m3_1 (top plate on a pump node of 3 pF and 1 kohm to 1.5 VDD), 2.7 pF of bottom-plate parasitic and 50 fF of estimated wire on each phase, and loads LSA and LSB with two 10 um by 0.5 um NMOS gates and 20 fF each. It runs four clock periods and measures in the last. delta is positive when the rising plate crosses mid-swing first. A final device is counted as on once its gate is 0.4 V past its source, which is below its threshold at every corner, so the gaps are conservative. The clock-to-plate delay runs from CLK at the generator input to the rising plate at mid-swing. plate_ron takes each final device at 50 mV drain-source voltage, with the gate driven through its own chain to the far rail.

| Figure | Printed as | tt | ss_cold | ff_hot | sf | fs | ff_hot_low | ss_hot | ff_cold | sf, 1.7 V | fs, 1.7 V | sf, 2.5 V | fs, 2.5 V |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| t_d, CLK rising (ns) | td_rise_ns | 2.98 | 4.68 | 2.55 | 2.74 | 3.28 | 3.74 | 4.61 | 2.20 | 3.92 | 4.63 | 2.30 | 2.73 |
| t_d, CLK falling (ns) | td_fall_ns | 2.98 | 4.69 | 2.55 | 2.74 | 3.28 | 3.75 | 4.63 | 2.20 | 3.93 | 4.64 | 2.31 | 2.74 |
| LSA rise to PH1 rise (ns) | lsa_rise_lead_ns | 3.26 | 5.19 | 2.77 | 2.99 | 3.59 | 4.12 | 5.13 | 2.37 | 4.31 | 5.11 | 2.50 | 2.97 |
| LSB fall to PH1 rise (ns) | lsb_fall_lead_ns | 3.68 | 5.97 | 3.08 | 3.46 | 3.99 | 4.70 | 5.92 | 2.65 | 5.08 | 5.74 | 2.86 | 3.28 |
| LSA fall to PH2 rise (ns) | lsa_fall_lead_ns | 3.28 | 5.34 | 2.76 | 3.07 | 3.56 | 4.17 | 5.20 | 2.37 | 4.53 | 5.08 | 2.53 | 2.94 |
| LSB rise to PH2 rise (ns) | lsb_rise_lead_ns | 3.82 | 6.29 | 3.18 | 3.59 | 4.13 | 4.88 | 6.18 | 2.73 | 5.33 | 5.94 | 2.93 | 3.39 |
| least lead less t_d (ns) | ls_margin_ns | 0.28 | 0.50 | 0.21 | 0.25 | 0.27 | 0.38 | 0.52 | 0.17 | 0.39 | 0.44 | 0.20 | 0.20 |
| delta, PH1 edge (ns) | delta_ph1_ns | 0.197 | 0.239 | 0.186 | 0.158 | 0.233 | 0.255 | 0.282 | 0.150 | 0.174 | 0.301 | 0.150 | 0.199 |
| delta, PH2 edge (ns) | delta_ph2_ns | 0.203 | 0.248 | 0.191 | 0.163 | 0.240 | 0.265 | 0.294 | 0.153 | 0.181 | 0.314 | 0.153 | 0.204 |
| left rise, driven (ns) | left_rise_drv_ns | 0.91 | 1.63 | 0.73 | 1.02 | 0.84 | 1.28 | 1.65 | 0.56 | 1.73 | 1.21 | 0.76 | 0.66 |
| left fall, driven (ns) | left_fall_drv_ns | 1.32 | 1.83 | 1.16 | 1.25 | 1.43 | 1.92 | 2.44 | 0.86 | 1.75 | 2.16 | 1.03 | 1.14 |
| right rise, driven (ns) | right_rise_drv_ns | 0.92 | 1.65 | 0.73 | 1.03 | 0.84 | 1.29 | 1.66 | 0.56 | 1.75 | 1.22 | 0.76 | 0.66 |
| right fall, driven (ns) | right_fall_drv_ns | 1.31 | 1.81 | 1.15 | 1.24 | 1.42 | 1.89 | 2.41 | 0.85 | 1.74 | 2.13 | 1.02 | 1.13 |
| left rise, 10 % to 90 % of VDD (ns) | left_rise_ns | 1.57 | 2.97 | 1.26 | 1.17 | 1.94 | 2.74 | 3.20 | 0.69 | 2.50 | 3.49 | 0.86 | 1.33 |
| left fall, 10 % to 90 % of VDD (ns) | left_fall_ns | 2.25 | 4.76 | 1.59 | 1.94 | 2.65 | 3.62 | 4.95 | 1.03 | 3.81 | 4.77 | 1.23 | 1.78 |
| right rise, 10 % to 90 % of VDD (ns) | right_rise_ns | 1.50 | 2.91 | 1.19 | 1.15 | 1.88 | 2.67 | 3.15 | 0.66 | 2.42 | 3.44 | 0.85 | 1.26 |
| right fall, 10 % to 90 % of VDD (ns) | right_fall_ns | 2.32 | 4.82 | 1.67 | 2.02 | 2.71 | 3.68 | 4.99 | 1.12 | 3.89 | 4.81 | 1.29 | 1.85 |
| PMOS off to NMOS on (ns) | gap_p_off_n_on_ns | 1.59 | 2.52 | 1.35 | 1.21 | 2.00 | 2.01 | 2.44 | 1.26 | 1.67 | 2.96 | 1.07 | 1.65 |
| NMOS off to PMOS on (ns) | gap_n_off_p_on_ns | 1.35 | 1.54 | 1.36 | 0.94 | 1.76 | 1.81 | 1.58 | 1.22 | 1.06 | 2.49 | 0.95 | 1.53 |
| CLK to rising plate (ns) | plate_delay_ns | 5.31 | 8.72 | 4.33 | 5.07 | 5.65 | 6.83 | 8.66 | 3.71 | 7.55 | 8.16 | 4.09 | 4.58 |
| final PMOS on-resistance (ohm) | ron_pullup_ohm | 36.9 | 53.4 | 31.4 | 40.4 | 34.0 | 51.6 | 62.4 | 22.7 | not run | not run | not run | not run |
| final NMOS on-resistance (ohm) | ron_pulldown_ohm | 46.0 | 53.3 | 43.7 | 42.8 | 49.9 | 67.2 | 79.4 | 28.9 | not run | not run | not run | not run |

## 3 Limits not met

The lead delta stays between 0.150 ns and 0.314 ns at every point in table 1, t_d between 2.20 ns and 4.69 ns, and every level-shifter edge leads the following phase rise by at least t_d plus 0.17 ns. Both final devices meet 55 ohm at ss_cold. They reach 62 ohm and 79 ohm at ss_hot and 52 ohm and 67 ohm at ff_hot_low, where no budget is set. The plate bench was also run at the passive crossings ss_cold_lr and ff_hot_hr, where t_d is 4.89 ns and 2.53 ns and delta is 0.230 ns to 0.240 ns and 0.192 ns to 0.195 ns.

The driven plate rise is below 1 ns at tt (0.91 ns), ff_hot (0.73 ns), fs, ff_cold and sf and fs at 2.5 V, and the driven fall is above 2 ns at ss_hot (2.44 ns) and fs at 1.7 V (2.16 ns). The rise at ss_cold is 1.63 ns. With the final PMOS held at 55 ohm, its saturation current makes the rise about 2.2 times slower at ss_cold than at ff_hot, wider than the 2 to 1 window. In the sizing runs, which used a shorter testbench of the same blocks, a slower PMOS-gate ramp (a 6 um predriver NMOS) lifted the rise to 1.03 ns at tt and 0.86 ns at ff_hot, but moved delta to 0.10 ns at ff_cold and 0.41 ns at ss_cold. The lead window was given priority.

The 10 % to 90 % figures of VDD are longer because a plate floats while both of its devices are off, and the bench's 1 kohm pump-node model drives about 0.5 VDD / 1 kohm through the flying capacitor into it. The plate drifts by 0.15 V/ns to 0.22 V/ns for the 0.9 ns to 3.0 ns that it floats, so the 10 % level is crossed before the driver acts. The driven figures start from the plate level at which the driver's own device turns on. In the doubler the pump node is held by the booster or the transfer device during the dead time, so the drift should be far smaller there.

The rising plate crosses mid-swing 5.31 ns after CLK at tt in this bench. The Kordo architecture, section 6, asks for the plate edge within the first 5 ns of the bounce window at tt, which the bounce bench judges from its own clock edge.

## 4 Design notes

A first generator with inverter delays alone in the feedback gave 0.67 ns to 2.06 ns of dead time over the corners. The RC delay of section 1 replaced it.

With the PH2 gate fed from the first clock inverter and LSB from the second, LSB fell only 0.10 ns more than t_d ahead of the PH1 rise at tt. LSB is now driven from CLK itself, and the least margin is 0.17 ns at ff_cold.

With three output inverters on each phase, three clock inverters ahead of the PH2 gate and a 10 kohm delay, the rising plate crossed mid-swing 6.05 ns after CLK at tt. One output inverter, the PH2 gate on the first clock inverter and an 8.5 kohm delay bring it to 5.31 ns, with t_d still 2.20 ns at ff_cold.

A pull-down chain whose only slow edge was the PMOS ramp of the NMOS gate gave delta from 0.05 ns at ff_hot to 0.69 ns at ss_cold in the plate bench, because that ramp slows much more than the NMOS ramp of the pull-up chain at 1.7 V and -40 C. The slow NMOS edge in the pull-down chain and the slow PMOS edge in the pull-up chain were added to balance it.
