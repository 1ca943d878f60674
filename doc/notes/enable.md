# Enable, standby and the 1 MHz clock

## 1 Clock gate

EN enters a clock gate at the CLK pin, inside the non-overlap generator (circuit/nonoverlap.sp). A master-slave flop of transmission gates takes EN on the falling CLK edge, and its output passes CLK through a pass gate (Xagn, Xagp) into the input inverters, which were the generator's first stage before. A small NMOS (Xahn) holds the gated clock low while the flop output is low. The flop output changes only while CLK is low, so the gated clock starts and ends only with a whole phase, even for an EN edge inside the flop's aperture, where the flop has half a clock period to settle.

Only minimum devices (0.42 um by 0.5 um) see CLK: the two inverters that make the flop's clocks, and the flop's transmission gates. With EN low and CLK left running, the clock gate's block draws 0.08 uA to 0.11 uA at 2.5 V (section 3), about 7 fF switched at 5 MHz, against the 45 fF to 65 fF that a gate behind the present input stage would toggle (Kordo design review, DR-27).

With EN low the gated clock stays low, so PH1 is low and PH2 high. The right plate stays up, its transfer device holds VOUT on the right flying capacitor, and MAL ties GL to VOUT while PUMPR sits at VOUT, so no gate resistor carries current. When EN rises, the flop takes it at the next falling CLK edge and the pump restarts at the rising edge after it with a whole phase.

## 2 Benches

Every bench drives EN through 200 ohm with 1 ns edges, as it drives CLK, and EN is high in every bench of release 1. The start-up bench ramps EN with the supply. The benches that start from the pumped state set the flop's master node high in their initial condition, as it is while EN is high.

The table lists the benches of the modes.

| Bench | Deck | What it does |
|-------|------|--------------|
| standby | bench/standby.sp, bench/standby.tcl | from the pumped state at no load EN falls 30 ns after the first rising CLK edge, and CLK keeps running for 20 us; the supply current is the mean over the last 5 us of the standby, which the 5 us before it must match within 0.02 uA; then EN rises 30 ns after a rising CLK edge and the load steps to {iload} at once; the wake time runs from EN's rise to the end of the last clock cycle whose mean VOUT lies more than 10 mV from the settled value, the mean of the last five cycles |
| enable | bench/enable.tcl, bench/enable_gate.sp, bench/enable.sp | bisects the flop's aperture for EN falling and rising on the gate alone, to 1 fs; then runs kordo at 0.5 mA through EN edges 0.5 ns before and after each CLK edge, at the aperture and in the middle of each half period, each held low for one period; prints the shortest phase of either plate between mid-swing crossings and the worst reverse charge per edge |
| slow_clock | bench/steady.sp | the steady deck with the clock period as a parameter; it runs fifteen periods at a step of a two-thousandth of the period and measures the last five |

The standby deck runs at a 2 ns maximum step through the standby, and a pulse source that drives nothing forces a breakpoint every 0.2 ns from the wake on. At tt a 0.1 ns step through the standby moved the standby current by 1.4 % and no wake figure by more than 0.05 mV. At 1 MHz a step of 0.25 ns against 0.5 ns moved VOUT at 1.7 V and 0.1 mA by 0.01 mV and the idle current by 0.13 % at tt.

## 3 Results

Every figure below comes from `signoff run signoff/kordo.toml` in the CI run of commit a8bff09 on a clean clone with an empty HOME, with the level shifter, booster and transfer stage extracted and the non-overlap generator and plate drivers as schematics. The table gives the rows of the modes at each corner.

| Row | Conditions | Limit | tt | ss_cold | ff_hot |
|-----|------------|------:|---:|--------:|-------:|
| standby_current | VDD 2.5 V, no load, EN low, CLK at 5 MHz | at most 1 uA | 0.090 uA | 0.084 uA | 0.122 uA |
| wake_time | VDD 1.7 V, 0.5 mA applied as EN rises after 20 us of standby | at most 1 us | 0.57 us | 0.57 us | 0.57 us |
| enable_phase | VDD 2.5 V, 0.5 mA, EN edges about both CLK edges | at least 95 ns | 97.88 ns | 97.91 ns | 97.91 ns |
| enable_reverse_charge | as enable_phase | at most 2 pC | 0.452 pC | 0.474 pC | 0.423 pC |
| vout_1mhz | VDD 1.7 V, 0.1 mA, CLK at 1 MHz | at least 3.1 V | 3.225 V | 3.204 V | 3.243 V |
| idle_current_1mhz | VDD 2.5 V, no load, CLK at 1 MHz | at most 0.1 mA (tt) | 0.062 mA | | |

The wake time is reported at the end of a clock cycle, so it takes only the values 0.17 us plus a whole number of periods, and the crossing lies a little before 0.57 us. VOUT stands at 3.364 V to 3.368 V at the wake, falls to 3.121 V at ss_cold (3.152 V at tt) and settles at 3.158 V (3.184 V at tt). The shortest phase at every corner is an ordinary pumping phase, and the worst reverse charge is a settled edge, not an edge next to an EN edge. The bisected aperture lies within 60 ps of the falling CLK edge at every corner, and the flop's clock-to-output delay, 0.7 ns to 0.9 ns for an early EN edge, grows there to 2.6 ns to 3.2 ns, far inside the 100 ns low half period. In kordo the flop at ff_hot missed the EN fall placed at its aperture and took the rise, both of which are whole-phase outcomes. Outside CI, `signoff sim signoff/kordo.toml slow_clock` at ss_cold and ff_hot on the circuits of commit 7030c8a gave 0.059 mA and 0.066 mA of idle current at 1 MHz and 2.5 V, which no row binds.

The model bench's standby run gave a standby current at the corner supply of 0.071 uA at tt, 0.054 uA at ss_cold and 0.115 uA at ff_hot, and model_agreement read 0.030 %, 0.976 % and 0.013 %, as it did before EN was added.

## 4 Design failures

Three faults were met while the gate was built. Each is given with its cause and fix.

1. The first gate was a NAND of CLK and the flop output followed by an inverter, both of minimum clocked devices. It delayed the plates by 0.6 ns at tt (plate_delay_ns 8.42 ns against 7.82 ns in the plates block bench), which moves both netlists' largest deviations of die VDD, already 8.1 ns to 9.1 ns after the clock edge, towards the end of the 10 ns bounce window. The pass gate replaced it, and the delay is now 0.13 ns (7.95 ns).
2. In the operating point with CLK low the flop's master holds whatever the solver leaves, and it came out low. Every bench from the pumped state therefore skipped its first clock cycle, which moved the plates block bench's lead by 0.05 ns. The initial condition now sets the master node high.
3. The steady deck's per-edge charges take the clock edges of the last microsecond, which at 1 MHz holds only one whole half period after an edge, so the post-processing failed and voided the run. The 1 MHz rows run the same deck as a bench of their own (slow_clock) without that post-processing.

A flop built on the rising CLK edge was tried as a planted fault for the enable_phase row. Its output then changes about 1 ns after CLK rises and clips the gated clock to a 0.6 ns pulse, but that pulse never moves the plates, and the shortest phase read 97.38 ns at tt, so the row does not see it. The aperture search fails under it instead, and a crash is no catch, so the fault was not kept.
