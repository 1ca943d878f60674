# Kordo non-overlap generator and plate drivers

## 1 Design

The non-overlap generator is a cross-coupled NAND pair on VDD. PH1 is the AND of the clock and a delayed complement of PH2, and PH2 the AND of the inverted clock and a delayed complement of PH1, each through one output inverter. Each feedback path runs from its phase output through an inverter, a res_high_po resistor of about 8.5 kohm (0.35 um by 8.5 um) into a 10 um by 10 um MIM capacitor of about 200 fF, and two more inverters. Gate delays alone spread about 3 to 1 over process, supply and temperature, which is more than the 2 ns to 6 ns dead-time window allows. The resistor and capacitor corners move in opposite directions, so the RC product holds within a few per cent, and t_d spreads only 2.1 to 1. The clock enters a 1 um by 2 um inverter, which feeds the PH2 gate directly and the PH1 gate through one more inverter. LSB is driven from CLK itself and LSA from the first inverter, so each level-shifter edge arrives before the outgoing phase falls. The LSB inverter adds 7 um of gate to CLK, which costs a few picoseconds behind the 200 ohm source.

The plate driver has a three-inverter chain to a 310 um PMOS pull-up and a two-inverter chain to a 70 um NMOS pull-down, both at L = 0.5 um. Each final device is 53 ohm at ss_cold (1.7 V, -40 C) with its gate at the far rail, against the 55 ohm budget of the Kordo architecture, section 4. In each predriver only the turn-on device is weak, so turn-off is fast and the break-before-make gap within one driver is t_d plus the difference between the slow turn-on and fast turn-off chains. No gate resistor is used, so the same driver serves the conventional netlist.

At the PH1 edge the left pull-up chain and the right pull-down chain start together. The pull-up chain ends with an NMOS-driven ramp of the PMOS gate, the pull-down chain with a PMOS-driven ramp of the NMOS gate, so N against P skew and the higher PMOS threshold at 1.7 V would move the two plates apart. To balance them, each chain carries one slow NMOS-driven and one slow PMOS-driven turn-on edge. In the pull-up chain a 5 um PMOS charges the 26 um gate load of the last predriver, and a 12 um NMOS then pulls the PMOS gate down. In the pull-down chain a 2.5 um NMOS discharges the 17 um gate load of the last predriver, and a 7 um PMOS then pulls the NMOS gate up. The lead delta was set by the sizes of these four devices and of the input inverters, over the corners and supplies of table 1.

## 2 Figures

Table 1 lists schematic figures from the block benches plates and plate_ron, one run of each at eight corners of the block-bench runner. The sf and fs corners were also run with the supply set to 1.7 V and 2.5 V (plate bench only). The plate bench drives CLK through 200 ohm with 1 ns edges, loads each plate with a 300 pF cap_mim_m3_1 (top plate on a pump node of 3 pF and 1 kohm to 1.5 VDD), 2.7 pF of bottom-plate parasitic and 30 fF of estimated wire on each phase (the estimate that kordo_core.sp carries), and loads LSA and LSB with two 10 um by 0.5 um NMOS gates and 20 fF each. It runs four clock periods and measures in the last. delta is positive when the rising plate crosses mid-swing first. A final device is counted as on once its gate is 0.4 V past its source, which is below its threshold at every corner, so the gaps are conservative. The clock-to-plate delay runs from CLK at the generator input to the rising plate at mid-swing. plate_ron takes each final device at 50 mV drain-source voltage, with the gate driven through its own chain to the far rail.

| Figure | Printed as | tt | ss_cold | ff_hot | sf | fs | ff_hot_low | ss_hot | ff_cold | sf, 1.7 V | fs, 1.7 V | sf, 2.5 V | fs, 2.5 V |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| t_d, CLK rising (ns) | td_rise_ns | 2.93 | 4.58 | 2.51 | 2.69 | 3.23 | 3.67 | 4.52 | 2.17 | 3.83 | 4.55 | 2.26 | 2.70 |
| t_d, CLK falling (ns) | td_fall_ns | 2.93 | 4.59 | 2.52 | 2.69 | 3.24 | 3.68 | 4.53 | 2.17 | 3.83 | 4.56 | 2.27 | 2.70 |
| LSA rise to PH1 rise (ns) | lsa_rise_lead_ns | 3.18 | 5.04 | 2.71 | 2.91 | 3.51 | 4.01 | 4.98 | 2.32 | 4.17 | 4.99 | 2.44 | 2.91 |
| LSB fall to PH1 rise (ns) | lsb_fall_lead_ns | 3.60 | 5.83 | 3.02 | 3.37 | 3.91 | 4.58 | 5.77 | 2.59 | 4.93 | 5.61 | 2.79 | 3.22 |
| LSA fall to PH2 rise (ns) | lsa_fall_lead_ns | 3.20 | 5.20 | 2.69 | 2.99 | 3.48 | 4.05 | 5.05 | 2.32 | 4.39 | 4.95 | 2.47 | 2.88 |
| LSB rise to PH2 rise (ns) | lsb_rise_lead_ns | 3.74 | 6.15 | 3.12 | 3.50 | 4.05 | 4.77 | 6.03 | 2.67 | 5.19 | 5.82 | 2.87 | 3.33 |
| least lead less t_d (ns) | ls_margin_ns | 0.25 | 0.46 | 0.18 | 0.22 | 0.24 | 0.34 | 0.46 | 0.15 | 0.35 | 0.39 | 0.17 | 0.17 |
| delta, PH1 edge (ns) | delta_ph1_ns | 0.188 | 0.222 | 0.179 | 0.146 | 0.225 | 0.242 | 0.265 | 0.144 | 0.153 | 0.291 | 0.141 | 0.193 |
| delta, PH2 edge (ns) | delta_ph2_ns | 0.193 | 0.231 | 0.183 | 0.150 | 0.232 | 0.251 | 0.277 | 0.147 | 0.160 | 0.303 | 0.144 | 0.197 |
| left rise, driven (ns) | left_rise_drv_ns | 0.91 | 1.64 | 0.73 | 1.02 | 0.84 | 1.28 | 1.65 | 0.56 | 1.73 | 1.21 | 0.76 | 0.66 |
| left fall, driven (ns) | left_fall_drv_ns | 1.33 | 1.83 | 1.16 | 1.25 | 1.43 | 1.92 | 2.44 | 0.86 | 1.76 | 2.16 | 1.03 | 1.14 |
| right rise, driven (ns) | right_rise_drv_ns | 0.92 | 1.65 | 0.73 | 1.03 | 0.84 | 1.29 | 1.67 | 0.56 | 1.75 | 1.22 | 0.76 | 0.67 |
| right fall, driven (ns) | right_fall_drv_ns | 1.32 | 1.81 | 1.15 | 1.25 | 1.42 | 1.90 | 2.41 | 0.85 | 1.74 | 2.13 | 1.02 | 1.13 |
| left rise, 10 % to 90 % of VDD (ns) | left_rise_ns | 1.53 | 2.87 | 1.24 | 1.16 | 1.91 | 2.68 | 3.12 | 0.68 | 2.41 | 3.42 | 0.85 | 1.30 |
| left fall, 10 % to 90 % of VDD (ns) | left_fall_ns | 2.20 | 4.64 | 1.55 | 1.89 | 2.60 | 3.55 | 4.85 | 1.02 | 3.70 | 4.69 | 1.22 | 1.75 |
| right rise, 10 % to 90 % of VDD (ns) | right_rise_ns | 1.46 | 2.81 | 1.16 | 1.15 | 1.84 | 2.61 | 3.06 | 0.66 | 2.32 | 3.36 | 0.84 | 1.23 |
| right fall, 10 % to 90 % of VDD (ns) | right_fall_ns | 2.27 | 4.70 | 1.64 | 1.97 | 2.67 | 3.61 | 4.89 | 1.09 | 3.78 | 4.74 | 1.26 | 1.82 |
| PMOS off to NMOS on (ns) | gap_p_off_n_on_ns | 1.54 | 2.39 | 1.32 | 1.15 | 1.96 | 1.94 | 2.33 | 1.23 | 1.56 | 2.87 | 1.03 | 1.61 |
| NMOS off to PMOS on (ns) | gap_n_off_p_on_ns | 1.31 | 1.43 | 1.33 | 0.90 | 1.72 | 1.75 | 1.49 | 1.20 | 0.97 | 2.42 | 0.93 | 1.50 |
| CLK to rising plate (ns) | plate_delay_ns | 5.22 | 8.55 | 4.27 | 4.99 | 5.56 | 6.71 | 8.50 | 3.66 | 7.41 | 8.01 | 4.03 | 4.52 |
| final PMOS on-resistance (ohm) | ron_pullup_ohm | 36.9 | 53.4 | 31.4 | 40.4 | 34.0 | 51.6 | 62.4 | 22.7 | not run | not run | not run | not run |
| final NMOS on-resistance (ohm) | ron_pulldown_ohm | 46.0 | 53.3 | 43.7 | 42.8 | 49.9 | 67.2 | 79.4 | 28.9 | not run | not run | not run | not run |

## 3 Limits not met

The lead delta stays between 0.141 ns and 0.303 ns at every point in table 1, t_d between 2.17 ns and 4.59 ns, and every level-shifter edge leads the following phase rise by at least t_d plus 0.15 ns. Both final devices meet 55 ohm at ss_cold. They reach 62 ohm and 79 ohm at ss_hot and 52 ohm and 67 ohm at ff_hot_low, where no budget is set. The plate bench was also run at the passive crossings ss_cold_lr and ff_hot_hr, where t_d is 4.79 ns and 2.50 ns and delta is 0.212 ns to 0.223 ns and 0.184 ns to 0.187 ns.

The driven plate rise is below 1 ns at tt (0.91 ns), ff_hot (0.73 ns), fs, ff_cold and sf and fs at 2.5 V, and the driven fall is above 2 ns at ss_hot (2.44 ns) and fs at 1.7 V (2.16 ns). The rise at ss_cold is 1.64 ns. With the final PMOS held at 55 ohm, its saturation current makes the rise about 2.2 times slower at ss_cold than at ff_hot, wider than the 2 to 1 window. In the sizing runs, which used a shorter testbench of the same blocks, a slower PMOS-gate ramp (a 6 um predriver NMOS) lifted the rise to 1.03 ns at tt and 0.86 ns at ff_hot, but moved delta to 0.10 ns at ff_cold and 0.41 ns at ss_cold. The lead window was given priority.

The 10 % to 90 % figures of VDD are longer because a plate floats while both of its devices are off, and the bench's 1 kohm pump-node model drives about 0.5 VDD / 1 kohm through the flying capacitor into it. The plate drifts by 0.15 V/ns to 0.22 V/ns for the 0.9 ns to 3.0 ns that it floats, so the 10 % level is crossed before the driver acts. The driven figures start from the plate level at which the driver's own device turns on. In the doubler the pump node is held by the booster or the transfer device during the dead time, so the drift should be far smaller there.

The rising plate crosses mid-swing 5.23 ns after CLK at tt in this bench. The Kordo architecture, section 6, asks for the plate edge within the first 5 ns of the bounce window at tt, which the bounce bench judges from its own clock edge.

## 4 Design notes

A first generator with inverter delays alone in the feedback gave 0.67 ns to 2.06 ns of dead time over the corners. The RC delay of section 1 replaced it.

With the PH2 gate fed from the first clock inverter and LSB from the second, LSB fell only 0.10 ns more than t_d ahead of the PH1 rise at tt. LSB is now driven from CLK itself, and the least margin is 0.15 ns at ff_cold.

With three output inverters on each phase, three clock inverters ahead of the PH2 gate and a 10 kohm delay, the rising plate crossed mid-swing 6.05 ns after CLK at tt. One output inverter, the PH2 gate on the first clock inverter and an 8.5 kohm delay brought it to 5.31 ns with 50 fF of wire on each phase, with t_d still 2.20 ns at ff_cold.

A pull-down chain whose only slow edge was the PMOS ramp of the NMOS gate gave delta from 0.05 ns at ff_hot to 0.69 ns at ss_cold in the plate bench, because that ramp slows much more than the NMOS ramp of the pull-up chain at 1.7 V and -40 C. The slow NMOS edge in the pull-down chain and the slow PMOS edge in the pull-up chain were added to balance it.
