# Real-number model of the doubler

## 1 Design

The model (model/kordo_model.sv) treats Kordo as an open-circuit voltage behind an output resistance that is sampled twice a clock period. At each clock edge it delivers, during the next half cycle, the load's charge over a half period plus the charge that a dynamic resistance R_dyn passes in that time from the error of VOUT at the edge:

    Q_k       = (I_load + (V_edge(I_load) - VOUT(t_k)) / R_dyn) / (2 f_clk)
    V_edge(I) = V_oc(VDD) - R_out I - ripple_1mA I / (2 x 1 mA)
    R_dyn     = max(R_out, 1 / (2 f_clk C_fly))
    (C_out + C_fly) dVOUT/dt = i_pump(t) - I_load
    i_pump(t) = Q_k / t_w  for t_k <= t < t_k + t_w, else 0
    t_w       = 1 / (2 f_clk) - (C_out + C_fly) ripple_1mA / 1 mA
    V_oc(VDD) = V_oc + 2 (VDD - VDD_fit)

The flying capacitor that is pumping stays on VOUT through its half cycle, so VOUT moves with C_out + C_fly. Within a half cycle VOUT rises while the packet is delivered and then falls with the load, a triangle whose peak-to-peak swing at steady state is ripple_1mA I_load / 1 mA and whose mean lies half of that above VOUT at the edge. V_edge is therefore the edge value at which the half cycle's mean is V_oc - R_out I_load. At steady state VOUT at the edge equals V_edge, each packet equals I_load over a half period, and the cycle mean of VOUT is exactly V_oc - R_out I_load. The delivery window t_w is set so that the ripple at 1 mA is the one the transistors show.

After a change of load the error of VOUT at the edge shrinks each half period by the factor

    a = 1 - 1 / (2 f_clk R_dyn (C_out + C_fly))

The flying capacitor shares its charge with VOUT, and in a half period it can pass no more than C_fly per volt of error. R_dyn is therefore never below the slow-switching resistance 1/(2 f_clk C_fly), and a is then C_out / (C_out + C_fly), 0.625 for 300 pF on 500 pF. Where the switches limit the charge instead, R_out lies above 1/(2 f_clk C_fly) and sets the recovery. The transistor load steps of section 6 show both cases. At tt and ff_hot R_out (322 ohm and 280 ohm) lies below the slow-switching resistance (333 ohm and 297 ohm), and the error shrinks by 0.628 and 0.625 each half period. At ss_cold R_out (465 ohm) lies above 377 ohm, and the error shrinks by 0.75 to 0.83.

The supply current and the die VDD deviation follow from the same packets:

    I_in(t) = I_q + 2 i_pump(t)
    ΔVDD(t) = -B(I_load) exp(-(t - t_k)/τ) cos(2π (t - t_k)/T_ring)
    B(I)    = B_0 + (B_1mA - B_0) I / 1 mA

A half cycle pumps only when it begins with an edge of the gated clock. EN is taken on the falling CLK edge, as the clock gate does, and the falling edge that takes EN low still pumps its half cycle. In any other half cycle the model delivers nothing:

    (C_out + C_fly) dVOUT/dt = -I_load
    I_in(t)                  = I_q,standby
    ΔVDD(t)                  = 0

The pump restarts at the first rising edge after the falling edge that takes EN high.

The cycle mean of I_in is therefore 2 I_load + I_q at steady state. VOUT is integrated exactly between events, since the pump current is piecewise constant, and the outputs are refreshed every 0.25 ns (1 ns for the millisecond load-step record).

## 2 Ports

The model has the ports listed below, all real numbers in SI units except the clock.

| Port | Direction | Description |
|------|-----------|-------------|
| CLK | input | clock, both edges start a half cycle |
| EN | input | enable, taken on the falling CLK edge, high to pump |
| VDD | input | supply (V) |
| I_LOAD | input | load current (A) |
| VOUT | output | output voltage (V) |
| I_IN | output | supply current (A) |
| VDD_DEVIATION | output | die VDD deviation from its cycle mean (V) |

The testbench (model/kordo_model_tb.sv) runs the clock at the model's own f_clk, applies a load schedule of "seconds amperes [EN]" lines (EN high where left out), checks every standby half cycle against the equations above with a clock gate of its own, and writes a table of samples. model/run.tcl compiles both with `iverilog -g2012 -Wall` and treats any compiler message as an error. `make model` also lints them with `verilator --lint-only -Wall`, with only ZERODLY waived, because the testbench's delays are options read at run time.

## 3 Parameters

Parameters are read at run time from the file named by `+parameters=FILE`, one `name = value` a line in SI units, with `#` comments. A missing file, a missing, unknown or repeated name, a value that is not a single number, a non-positive resistance, capacitance, frequency or time, and a ripple that no delivery window can give each stop the simulation with `$fatal`. Nothing has a default. The model bench (model/bench.tcl) writes the file from four transistor runs at the corner's own supply, each from the pumped state of the steady bench with the same package path, clock, 500 pF output MIM and load. The runs go one after another, because signoff already runs one corner a core. The three load runs last 4 us each, and their figures come from the last microsecond, which the microsecond before it must match within 2 mV. Their run length, both windows and the probe current are set once, in model/point.sp, and the bench reads them from each run's log. The standby run (model/standby.sp) lets EN fall before the first clock edge and lasts 5 us, and its current must hold within 2 % between its last two microseconds. The table below gives the source of each parameter.

| Name | Unit | Meaning | Source |
|------|------|---------|--------|
| vdd_fit | V | supply of the fit | SIGNOFF_VDD, the corner supply |
| voc | V | V_oc | mean VOUT over the last window, no load |
| rout | ohm | R_out | (VOUT at no load - VOUT at 1 mA) / 1 mA |
| cout | F | C_out | a copy of the output MIM (275 cap_mim_m3_1 units) at the corner, charged by 100 uA over the last window, plus the 0.3 pF output strap |
| cfly | F | C_fly | a copy of one flying capacitor (165 cap_mim_m3_1 units) at the corner, charged by 100 uA over the last window |
| fclk | Hz | clock frequency | 5 MHz, the bench clock |
| iq | A | I_q | mean supply current at no load |
| iq_standby | A | I_q,standby | mean supply current from 4 us to 5 us of a 5 us run at no load, EN falling at 50 ns and CLK running (model/standby.sp, a 1 ns step after the pump stops and a 0.1 fC charge tolerance) |
| bounce_0 | V | B_0 | die VDD bounce at no load |
| bounce_1ma | V | B_1mA | die VDD bounce at 1 mA |
| bounce_tau | s | τ | 2 L / R of the package path, 8 ns |
| ring_period | s | T_ring | 2π sqrt(L C) of 2 nH on 100 pF, 2.81 ns |
| ripple_1ma | V | ripple at 1 mA | VOUT peak to peak over the last window at 1 mA |

Each capacitance is the probe current times the window's length over the probe's rise across the window. The bounce is the largest deviation of die VDD from its mean over the clock cycle within 10 ns after any clock edge of the last window, as in the Kordo specification, section 5. The 0.5 mA run is never used in the fit, so the agreement below is not made by construction.

## 4 Agreement with the transistors

The bench prints `vout_error_pct`, the absolute difference between the model's cycle mean VOUT at 0.5 mA and the transistors' as a percentage of the latter, which the specification's model_agreement row holds to 3 % at every corner. The table below gives the bench's figures from `signoff sim signoff/kordo.toml model --corner C`, run through model/corner.tcl at each corner one after another, on commit 004b4da. The level shifter, booster and transfer stage were simulated from their extracted layouts (capacitance only), and the non-overlap generator and plate drivers as schematics.

| Figure | tt (2.1 V, 27 C) | ss_cold (1.7 V, -40 C) | ff_hot (2.5 V, 85 C) |
|--------|-----------------:|-----------------------:|---------------------:|
| vout_error_pct | 0.035 % | 1.077 % | 0.012 % |
| VOUT at 0.5 mA, transistors | 3.9982 V | 3.1600 V | 4.8129 V |
| VOUT at 0.5 mA, model | 3.9968 V | 3.1260 V | 4.8124 V |
| V_oc | 4.1579 V | 3.3584 V | 4.9522 V |
| VOUT at 1 mA | 3.8358 V | 2.8936 V | 4.6726 V |
| R_out | 322.1 ohm | 464.8 ohm | 279.7 ohm |
| 1 / (2 f_clk C_fly) | 333.4 ohm | 376.9 ohm | 297.1 ohm |
| I_q | 0.257 mA | 0.210 mA | 0.328 mA |
| C_out | 500.3 pF | 442.5 pF | 561.3 pF |
| C_fly | 300.0 pF | 265.3 pF | 336.6 pF |
| decay per half period, a | 0.625 | 0.696 | 0.625 |
| bounce at no load | 14.87 mV | 3.61 mV | 15.03 mV |
| bounce at 1 mA | 23.59 mV | 4.62 mV | 21.42 mV |
| bounce at 0.5 mA, transistors | 17.42 mV | 4.42 mV | 17.37 mV |
| bounce at 0.5 mA, model | 19.21 mV | 4.11 mV | 18.20 mV |
| ripple at 1 mA | 90.2 mV | 87.1 mV | 83.9 mV |
| delivery window t_w | 27.8 ns | 38.4 ns | 24.6 ns |
| ripple at 0.5 mA, transistors | 52.0 mV | 54.6 mV | 48.4 mV |
| ripple at 0.5 mA, model | 45.0 mV | 43.4 mV | 41.9 mV |
| I_in at 0.5 mA, transistors | 1.244 mA | 1.193 mA | 1.314 mA |
| I_in at 0.5 mA, model | 1.265 mA | 1.214 mA | 1.332 mA |
| largest drift of mean VOUT | 0.000 mV | 0.771 mV | 0.002 mV |
| wall time of the command | 313 s | 306 s | 319 s |

The three ngspice runs of a corner take 294 s to 310 s together. The model's own run takes about a second.

At ss_cold the output resistance grows with load: 396 ohm over the first half milliampere and 533 ohm over the second. The straight line through no load and 1 mA therefore lies 34 mV below the transistors at 0.5 mA, which is the whole of the 1.08 % there. The bounce is not linear in load either, and the model, which interpolates it, reads 5 % to 10 % high at tt and ff_hot and 7 % low at ss_cold. The model puts each bounce peak at the clock edge, whereas the transistors at tt and 1 mA peak 9.1 ns after it, so the model carries the bounce's size and decay, not its timing. The ripple at 0.5 mA is 13 % to 20 % below the transistors', because part of the transistors' ripple does not scale with load. The model's I_in reads 4 uA to 7 uA above I_q + 2 I_load, because the delivery window ends between two refreshes of the 0.25 ns output step.

## 5 Load steps

`make loadstep` runs the model at each corner's parameters from the model bench for 1.4 ms, with the load stepped from 0 to 0.5 mA at 0.2 ms, to 1 mA at 0.6 ms and back to 0 at 1.0 ms. The table below gives, for each step, the cycle mean VOUT over the 20 us before the step and before the next one, the line V_oc - R_out I_load, the largest excursion of VOUT from its mean before the step (ripple included), and the time after the step at which the cycle mean last lay more than 1 mV from its new value. These are model figures from `make loadstep` on commit 004b4da, with the parameters of section 4.

| Corner | Step (mA) | VOUT before (V) | VOUT after (V) | V_oc - R_out I (V) | Excursion (mV) | Settling to 1 mV (us) |
|--------|-----------|----------------:|---------------:|-------------------:|---------------:|----------------------:|
| tt | 0.0 to 0.5 | 4.1579 | 3.9968 | 3.9968 | 183.6 | 1.10 |
| tt | 0.5 to 1.0 | 3.9968 | 3.8357 | 3.8358 | 206.1 | 1.10 |
| tt | 1.0 to 0.0 | 3.8357 | 4.1579 | 4.1579 | 322.2 | 1.30 |
| ss_cold | 0.0 to 0.5 | 3.3584 | 3.1259 | 3.1260 | 254.2 | 1.50 |
| ss_cold | 0.5 to 1.0 | 3.1259 | 2.8935 | 2.8936 | 275.9 | 1.50 |
| ss_cold | 1.0 to 0.0 | 2.8935 | 3.3584 | 3.3584 | 464.9 | 1.70 |
| ff_hot | 0.0 to 0.5 | 4.9522 | 4.8124 | 4.8124 | 160.8 | 1.10 |
| ff_hot | 0.5 to 1.0 | 4.8124 | 4.6725 | 4.6726 | 181.8 | 1.10 |
| ff_hot | 1.0 to 0.0 | 4.6725 | 4.9522 | 4.9522 | 279.7 | 1.30 |

VOUT settles within 1.1 us to 1.3 us at tt and ff_hot and 1.5 us to 1.7 us at ss_cold, with no overshoot, since the model has a single pole. The step back to no load takes a clock cycle longer, because it starts from a larger error. The settling time is resolved to one clock cycle (0.2 us). The 0.1 mV between the settled mean and the line comes from sampling the record every 5 ns. The figure below shows the record, with the step at 0.6 ms widened.

![Model load steps at tt, ss_cold and ff_hot](../plots/load_step.png)

## 6 Load step against the transistors

`make loadstep-compare` steps the load from 0.5 mA to 1 mA in a transistor run and in the model at each corner's supply. The transistor run (model/step.sp, through `signoff sim bench/records/model_step.toml step`, with the level shifter, booster and transfer stage extracted) starts from the pumped state at 0.5 mA and steps the load over 1 ns at 4.05 us, half way through a half period, and runs 7 us past the step. The model takes the same schedule with its corner's parameters from section 4. For each, the step is the cycle mean over the microsecond before the step less that over the last microsecond, and either level must hold within 0.2 mV of the microsecond before it. The means over one clock period starting at every clock edge give a figure each half period, in which the difference between the two pump sides cancels. The settling time is the end of the last such period mean more than 1 mV from the final mean, and the decay is the factor by which the error of the period mean shrinks each half period, fitted to its logarithm while it stays above 2 mV. The table below gives the figures from `make loadstep-compare` on commit 1353e25, with the widened booster and the pull-up start resistor and the model bench's parameters of that commit. The three transistor runs ran side by side and took 342 s.

| Corner | Step, model (mV) | Step, transistors (mV) | Settling, model (us) | Settling, transistors (us) | Decay, model | Decay, transistors |
|--------|-----------------:|-----------------------:|---------------------:|---------------------------:|-------------:|-------------------:|
| tt | 161.4 | 162.7 | 1.15 | 1.15 | 0.625 | 0.626 |
| ss_cold | 229.4 | 260.2 | 1.55 | 2.55 | 0.692 | 0.803 |
| ff_hot | 140.4 | 141.2 | 1.15 | 1.15 | 0.625 | 0.625 |

At tt and ff_hot the model's step lies within 1.3 mV and 0.8 mV of the transistors', it settles in the same 1.15 us, and its error shrinks by 0.625 a half period against 0.626 and 0.625. At both corners the flying capacitor limits the recovery, as section 1 describes. At ss_cold the transistors' step is 260 mV, 31 mV more than the model's straight line through no load and 1 mA, because their output resistance grows with load (520 ohm over the step). Their error shrinks more slowly as VOUT falls, since the transfer devices lose gate drive. The model, with a single R_out of 459 ohm, shrinks it by 0.692 and settles in 1.55 us against 2.55 us. The model therefore carries the load-step dynamics at tt and ff_hot, and at ss_cold its step is 12 % short and it settles about 1.0 us early. The same record on commit 004b4da, before the booster and driver changes, gave 266.3 mV and 2.75 us for the transistors at ss_cold and agreed as closely at tt and ff_hot.

## 7 Output spectrum

`make spectrum` runs the model at 0.5 mA and takes an FFT of 8192 samples of VOUT over 32 clock cycles from 10 us, 200 ns / 256 apart, so that each harmonic of the ripple falls on a bin. The 0.5 mA transistor run of the model bench is analysed the same way over its last microsecond (1024 samples, five cycles). The table below gives the level of each harmonic in dBV (RMS), model first and transistors in parentheses, from `make spectrum` on commit 004b4da with the parameters of section 4.

| Corner | 5 MHz | 10 MHz | 20 MHz | 30 MHz | 40 MHz | 50 MHz | 60 MHz | 70 MHz | 80 MHz |
|--------|------:|------:|------:|------:|------:|------:|------:|------:|------:|
| tt | below -200 | -38.2 (-37.5) | -48.0 (-44.8) | -61.0 (-50.3) | -69.2 (-55.4) | -64.3 (-60.8) | -68.3 (-66.9) | -85.1 (-72.8) | -75.8 (-74.3) |
| ss_cold | below -200 | -38.2 (-36.1) | -53.1 (-44.5) | -63.5 (-52.8) | -61.7 (-62.1) | -77.4 (-66.4) | -70.5 (-66.5) | -72.9 (-69.2) | -87.2 (-75.3) |
| ff_hot | below -200 | -38.9 (-38.6) | -47.9 (-45.7) | -57.6 (-50.6) | -86.9 (-54.9) | -67.3 (-58.9) | -67.0 (-63.1) | -72.0 (-67.7) | -93.0 (-72.9) |

The ripple at twice the clock agrees within 2.1 dB at every corner. From 20 MHz up the model's harmonics lie up to 32 dB below the transistors' (0.4 dB above at one), because its rectangular delivery window gives a smoother ripple than the transistors' delayed, decaying transfer current. The window's own spectrum falls to a null at multiples of 1/t_w, which puts the 40 MHz line at ff_hot (t_w = 24.6 ns) 32 dB low. The model should therefore be used for the fundamental only. Both halves of the model's cycle are equal, so nothing appears at the clock frequency itself. ngspice's devices are silent in transient, so neither record has a noise floor, and a noise figure for VOUT could only be an estimate from a .noise analysis, which has not been run. The figure below shows the model's spectra with the transistor harmonics as points.

![VOUT spectrum at 0.5 mA, model and transistors](../plots/spectrum.png)

## 8 Tests

tests/model.test (run by tests/all.tcl) checks the model and the measurements with known answers:

- V_oc = 4 V, R_out = 400 ohm and 1 mA give a cycle mean of 3.6 V within 0.1 mV, 0.25 mA gives 3.9 V and no load 4.0 V, which catches a factor of 2, a swapped sign and a mean half a ripple away.
- A step from 0.5 mA to 1 mA with C_out = 500 pF and C_fly = 300 pF falls 200 mV and shrinks by 0.6875 a half period with R_out = 400 ohm, and falls 100 mV and shrinks by 0.625 with 200 ohm, where the flying capacitor limits, each with its settling time to 1 mV.
- I_in averages 2.3 mA at 1 mA with I_q = 0.3 mA, the ripple is 100 mV at 1 mA and 50 mV at 0.5 mA, and the bounce reads 10 mV, 15 mV and 20 mV at 0, 0.5 mA and 1 mA.
- A missing parameter file, a missing, unknown or repeated name, a missing flying capacitor, a garbled value, a word for a value, a line without '=', a negative resistance or flying capacitor and an unreachable ripple each stop the model.
- The cycle mean of a sine, of a ramp and of a step outside the whole cycles, and a window with no whole cycle, which fails.
- The settling and decay of falling and rising steps that shrink by 0.55 a half period under a 50 mV sawtooth, of one that shrinks by 0.7, and of one with a late excursion, whose settling it sets. A record that ends outside the band, a step with no whole period after it, a step below the floor and an error that grows each fail.
- The capacitance of a probe charged by 100 uA, 300 pF and 150 pF, and a probe that falls against its current or a window beyond the record, which fail.
- The bounce pick with the larger of two bumps first and last, a dip, a bump after a falling edge and one outside the 10 ns window.
- The FFT of a 100 mV sine on a bin (-23.01 dBV), two tones and an offset in one record, and a record that is not 2^n samples, which fails.
- The droop and settling of a falling and a rising first-order step, and a missing or garbled table.

Each of these changes made the tests fail: dropping the ripple term from V_edge, dropping C_fly from the capacitance, taking R_dyn as R_out alone, as the slow-switching resistance alone or as the smaller of the two, halving the packet's correction, taking period means from rising edges only, fitting the decay per clock period, taking the settling from the start of a period or from the first period outside the band instead of the last, comparing the signed error with the band, and halving the capacitance.

## 9 Not run

The transistor load step covers one step, 0.5 mA to 1 mA. The steps to and from no load and the output spectrum beyond its harmonics were not compared with transistor runs. No noise analysis was run. The model was fitted and compared at the corner supply only, and its supply term, 2 (VDD - VDD_fit), was not checked against transistor runs at other supplies.
