# Real-number model of the doubler

## 1 Design

The model (model/kordo_model.sv) treats Kordo as an open-circuit voltage behind an output resistance that is sampled twice a clock period. At each clock edge it takes the mean of VOUT over the half cycle just ended and delivers, during the next half cycle, the charge that the output resistance would pass in a half period:

    Q_k   = (V_oc(VDD) - mean_k(VOUT)) / (2 f_clk R_out)
    C_out dVOUT/dt = i_pump(t) - I_load
    i_pump(t) = Q_k / t_w  for t_k <= t < t_k + t_w, else 0
    t_w   = 1 / (2 f_clk) - C_out ripple_1mA / 1 mA
    V_oc(VDD) = V_oc + 2 (VDD - VDD_fit)

This is C_out dVOUT/dt = (V_oc - VOUT)/R_out - I_load with the charge delivered in packets, so the ripple at twice the clock appears. At steady state each packet equals I_load over a half period, so the cycle mean of VOUT is V_oc - R_out I_load exactly, and not half a ripple away from it. The delivery window t_w is set so that the ripple, peak to peak, at 1 mA is the one the transistors show. The supply current and the die VDD deviation follow from the same packets:

    I_in(t) = I_q + 2 i_pump(t)
    ΔVDD(t) = -B(I_load) exp(-(t - t_k)/τ) cos(2π (t - t_k)/T_ring)
    B(I)    = B_0 + (B_1mA - B_0) I / 1 mA

The cycle mean of I_in is therefore 2 I_load + I_q at steady state. VOUT is integrated exactly between events, since the pump current is piecewise constant, and the outputs are refreshed every 0.25 ns (1 ns for the load-step record).

## 2 Ports

The model has the ports listed below, all real numbers in SI units except the clock.

| Port | Direction | Description |
|------|-----------|-------------|
| CLK | input | clock, both edges start a half cycle |
| VDD | input | supply (V) |
| I_LOAD | input | load current (A) |
| VOUT | output | output voltage (V) |
| I_IN | output | supply current (A) |
| VDD_DEVIATION | output | die VDD deviation from its cycle mean (V) |

The testbench (model/kordo_model_tb.sv) runs the clock at the model's own f_clk, applies a load schedule of "seconds amperes" lines and writes a table of samples. model/run.tcl compiles both with `iverilog -g2012 -Wall` and treats any compiler message as an error. `make model` also lints them with `verilator --lint-only -Wall`, with only ZERODLY waived, because the testbench's delays are options read at run time.

## 3 Parameters

Parameters are read at run time from the file named by `+parameters=FILE`, one `name = value` a line in SI units, with `#` comments. A missing file, a missing, unknown or repeated name, a value that is not a single number, a non-positive resistance, capacitance, frequency or time, and a ripple that no delivery window can give each stop the simulation with `$fatal`. Nothing has a default. The model bench (model/bench.tcl) writes the file from three transistor runs at the corner's own supply, each from the pumped state of the steady bench with the same package path, clock, 500 pF output MIM and load. The table below gives the source of each parameter.

| Name | Unit | Meaning | Source |
|------|------|---------|--------|
| vdd_fit | V | supply of the fit | SIGNOFF_VDD, the corner supply |
| voc | V | V_oc | mean VOUT over 3 us to 4 us, no load |
| rout | ohm | R_out | (VOUT at no load - VOUT at 1 mA) / 1 mA |
| cout | F | C_out | a copy of the output MIM at the corner, charged by 100 uA, plus the 0.3 pF output strap |
| fclk | Hz | clock frequency | 5 MHz, the bench clock |
| iq | A | I_q | mean supply current at no load |
| bounce_0 | V | B_0 | die VDD bounce at no load |
| bounce_1ma | V | B_1mA | die VDD bounce at 1 mA |
| bounce_tau | s | τ | 2 L / R of the package path, 8 ns |
| ring_period | s | T_ring | 2π sqrt(L C) of 2 nH on 100 pF, 2.81 ns |
| ripple_1ma | V | ripple at 1 mA | VOUT peak to peak over 3 us to 4 us at 1 mA |

The bounce is the largest deviation of die VDD from its mean over the clock cycle within 10 ns after any clock edge of the last microsecond, as in the Kordo specification, section 5. The 0.5 mA run is never used in the fit, so the agreement below is not made by construction. Every transistor run must show a drift of mean VOUT under 2 mV between its last two microseconds, or the bench stops with an error.

## 4 Agreement with the transistors

The bench prints `vout_error_pct`, the absolute difference between the model's cycle mean VOUT at 0.5 mA and the transistors' as a percentage of the latter, which the specification's model_agreement row holds to 3 % at every corner. The table below gives the bench's figures from `make model` (`signoff sim signoff/kordo.toml model --corner C` at each corner, one after another) on commit f2d6b0d. The level shifter, booster and transfer stage were simulated from their extracted layouts (capacitance only), and the non-overlap generator and plate drivers as schematics.

| Figure | tt (2.1 V, 27 C) | ss_cold (1.7 V, -40 C) | ff_hot (2.5 V, 85 C) |
|--------|-----------------:|-----------------------:|---------------------:|
| vout_error_pct | 0.035 % | 1.077 % | 0.012 % |
| VOUT at 0.5 mA, transistors | 3.9982 V | 3.1600 V | 4.8129 V |
| VOUT at 0.5 mA, model | 3.9968 V | 3.1260 V | 4.8124 V |
| V_oc | 4.1579 V | 3.3584 V | 4.9522 V |
| VOUT at 1 mA | 3.8358 V | 2.8936 V | 4.6726 V |
| R_out | 322.1 ohm | 464.8 ohm | 279.7 ohm |
| I_q | 0.257 mA | 0.210 mA | 0.328 mA |
| C_out | 500.3 pF | 442.5 pF | 561.3 pF |
| bounce at no load | 14.87 mV | 3.61 mV | 15.03 mV |
| bounce at 1 mA | 23.59 mV | 4.62 mV | 21.42 mV |
| bounce at 0.5 mA, transistors | 17.42 mV | 4.42 mV | 17.37 mV |
| bounce at 0.5 mA, model | 19.21 mV | 4.11 mV | 18.20 mV |
| ripple at 1 mA | 90.2 mV | 87.1 mV | 83.9 mV |
| ripple at 0.5 mA, transistors | 52.0 mV | 54.6 mV | 48.4 mV |
| ripple at 0.5 mA, model | 45.0 mV | 43.5 mV | 41.9 mV |
| I_in at 0.5 mA, transistors | 1.244 mA | 1.193 mA | 1.314 mA |
| I_in at 0.5 mA, model | 1.260 mA | 1.211 mA | 1.330 mA |
| largest drift of mean VOUT | 0.000 mV | 0.771 mV | 0.002 mV |
| wall time of the command | 112 s | 104 s | 103 s |

The three ngspice runs of a corner run side by side, one thread each, and take 96 s to 104 s. The model's own run takes about a second.

At ss_cold the output resistance grows with load: 396 ohm over the first half milliampere and 533 ohm over the second. The straight line through no load and 1 mA therefore lies 34 mV below the transistors at 0.5 mA, which is the whole of the 1.08 % there. The bounce is not linear in load either, and the model, which interpolates it, reads 5 % to 10 % high at tt and ff_hot and 7 % low at ss_cold. The model puts each bounce peak at the clock edge, whereas the transistors at tt and 1 mA peak 9.1 ns after it, so the model carries the bounce's size and decay, not its timing. The ripple at 0.5 mA is 13 % to 20 % below the transistors', because part of the transistors' ripple does not scale with load.

## 5 Load steps

`make loadstep` runs the model at each corner's parameters from the model bench for 1.4 ms, with the load stepped from 0 to 0.5 mA at 0.2 ms, to 1 mA at 0.6 ms and back to 0 at 1.0 ms. The table below gives, for each step, the cycle mean VOUT over the 20 us before the step and before the next one, the line V_oc - R_out I_load, the largest excursion of VOUT from its mean before the step (ripple included), and the time after the step at which the cycle mean last lay more than 1 mV from its new value. These are model figures from `make loadstep` on commit ff20efb, with the parameters of commit f2d6b0d.

| Corner | Step (mA) | VOUT before (V) | VOUT after (V) | V_oc - R_out I (V) | Excursion (mV) | Settling to 1 mV (us) |
|--------|-----------|----------------:|---------------:|-------------------:|---------------:|----------------------:|
| tt | 0 to 0.5 | 4.1579 | 3.9968 | 3.9968 | 189.7 | 0.50 |
| tt | 0.5 to 1 | 3.9968 | 3.8358 | 3.8358 | 212.3 | 0.50 |
| tt | 1 to 0 | 3.8358 | 4.1579 | 4.1579 | 334.4 | 0.50 |
| ss_cold | 0 to 0.5 | 3.3584 | 3.1259 | 3.1260 | 255.1 | 0.50 |
| ss_cold | 0.5 to 1 | 3.1259 | 2.8935 | 2.8936 | 276.9 | 0.50 |
| ss_cold | 1 to 0 | 2.8935 | 3.3584 | 3.3584 | 466.8 | 0.70 |
| ff_hot | 0 to 0.5 | 4.9522 | 4.8123 | 4.8124 | 167.0 | 0.50 |
| ff_hot | 0.5 to 1 | 4.8123 | 4.6725 | 4.6726 | 188.0 | 0.50 |
| ff_hot | 1 to 0 | 4.6725 | 4.9522 | 4.9522 | 292.2 | 0.50 |

VOUT settles within 0.5 us to 0.7 us, about three time constants R_out C_out, and with no overshoot, since the model has a single pole. The 0.1 mV between the settled mean and the line comes from sampling the record every 5 ns: sampled every 1 ns, the ss_cold mean at 0.5 mA reads 3.12598 V against 3.12598 V on the line. The settling time is resolved to one clock cycle (0.2 us). The figure below shows the record, with the step at 0.6 ms widened.

![Model load steps at tt, ss_cold and ff_hot](../plots/load_step.png)

## 6 Output spectrum

`make spectrum` runs the model at 0.5 mA and takes an FFT of 8192 samples of VOUT over 32 clock cycles from 10 us, 200 ns / 256 apart, so that each harmonic of the ripple falls on a bin. The 0.5 mA transistor run of the model bench is analysed the same way over its last microsecond (1024 samples, five cycles). The table below gives the level of each harmonic in dBV (RMS), model first and transistors in parentheses, from `make spectrum` on commit ff20efb with the parameters of commit f2d6b0d.

| Corner | 5 MHz | 10 MHz | 20 MHz | 30 MHz | 40 MHz | 50 MHz | 60 MHz | 70 MHz | 80 MHz |
|--------|------:|-------:|-------:|-------:|-------:|-------:|-------:|-------:|-------:|
| tt | below -200 | -37.8 (-37.5) | -60.2 (-44.8) | -57.7 (-50.3) | -66.6 (-55.4) | -68.5 (-60.8) | -70.8 (-66.9) | -77.9 (-72.8) | -74.4 (-74.3) |
| ss_cold | below -200 | -38.2 (-36.1) | -53.3 (-44.5) | -63.2 (-52.8) | -61.8 (-62.1) | -78.4 (-66.4) | -70.3 (-66.5) | -73.2 (-69.2) | -85.5 (-75.3) |
| ff_hot | below -200 | -38.4 (-38.6) | -65.3 (-45.7) | -57.8 (-50.6) | -71.4 (-54.9) | -67.2 (-58.9) | -75.2 (-63.1) | -74.0 (-67.7) | -78.0 (-72.9) |

The ripple at twice the clock agrees within 2.1 dB at every corner. From 20 MHz up the model's harmonics lie up to 20 dB below the transistors' (0.3 dB above at one), because its rectangular delivery window gives a smoother ripple than the transistors' delayed, decaying transfer current. The model should therefore be used for the fundamental only. Both halves of the model's cycle are equal, so nothing appears at the clock frequency itself. ngspice's devices are silent in transient, so neither record has a noise floor, and a noise figure for VOUT could only be an estimate from a .noise analysis, which has not been run. The figure below shows the model's spectra with the transistor harmonics as points.

![VOUT spectrum at 0.5 mA, model and transistors](../plots/spectrum.png)

## 7 Tests

tests/model.test (run by tests/all.tcl) checks the model and the measurements with known answers:

- V_oc = 4 V, R_out = 400 ohm and 1 mA give a cycle mean of 3.6 V within 0.1 mV, 0.25 mA gives 3.9 V and no load 4.0 V, which catches a factor of 2, a swapped sign and a mean half a ripple away.
- I_in averages 2.3 mA at 1 mA with I_q = 0.3 mA, the ripple is 100 mV at 1 mA and 50 mV at 0.5 mA, and the bounce reads 10 mV, 15 mV and 20 mV at 0, 0.5 mA and 1 mA.
- A missing parameter file, a missing, unknown or repeated name, a garbled value, a word for a value, a line without '=', a negative resistance and an unreachable ripple each stop the model.
- The cycle mean of a sine, of a ramp and of a step outside the whole cycles, and a window with no whole cycle, which fails.
- The bounce pick with the larger of two bumps first and last, a dip, a bump after a falling edge and one outside the 10 ns window.
- The FFT of a 100 mV sine on a bin (-23.01 dBV), two tones and an offset in one record, and a record that is not 2^n samples, which fails.
- The droop and settling of a falling and a rising first-order step, and a missing or garbled table.

Replacing the half-cycle mean with VOUT at the edge, or dropping the factor 2 in I_in, each made the tests fail.

## 8 Not run

The model's load steps and spectrum were not compared with a transistor load step, which would take several hours of ngspice. No noise analysis was run. The model was fitted and compared at the corner supply only, and its supply term, 2 (VDD - VDD_fit), was not checked against transistor runs at other supplies.
