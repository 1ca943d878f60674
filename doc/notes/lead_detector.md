# Plate lead from the falling plate

## 1 Design

The rising plate's pull-up starts only once the opposite plate has fallen through mid-swing. The opposite plate is a VDD-domain node, so an inverter on it (the detector, 2 um NMOS and 4 um PMOS) gives a clean start signal, which a NAND with PU passes to the pull-up. The first two pull-up segments (24 um and 16 um, the second on a weaker gate driver) turn on with it, and a delay line of two stages started by the same signal turns on the third (40 um) and the fourth (230 um) 1.6 ns and 2.9 ns after the first at tt, 1.3 ns and 2.4 ns at tt and 2.5 V, and 2.6 ns and 4.2 ns at ss_cold (seg3_after_ns and seg4_after_ns from `tclsh scripts/blockbench.tcl plates CORNER`, schematic). PU alone raises the NAND's output, so every pull-up segment still turns off three gates after its phase falls, as before. The whole pull-up keeps its 310 um and reads 53.5 ohm at ss_cold (`tclsh scripts/blockbench.tcl plate_ron ss_cold`, schematic).

The lead at mid-swing is then the detector's delay plus the rising plate's own time to mid-swing, and the skew of the pull-up PMOS against the pull-down NMOS no longer sets it. A detector on the falling pump node was not used, because at 1.7 V the booster is off after only 0.2 V to 0.3 V of that node's fall, and in the conventional netlist the node is held near VOUT by its conducting transfer device.

The driver gains one port, listed below with the others.

| Port | Direction | Description |
|------|-----------|-------------|
| PU | input | phase that lifts this plate |
| PD | input | phase that lowers this plate |
| PLATE | output | bottom plate of this side's flying capacitor |
| OPPOSITE | input | the other side's plate, read by the detector |
| UP, UPB | output | plate up, latched, and its complement, to the level shifter |
| VDD, VSS | supply | |

The detector's trip level over VDD is given below, from `tclsh scripts/blockbench.tcl detector CORNER vdd=V` (bench/blocks/detector.sp, schematic).

| Corner | 1.7 V | 2.5 V |
|--------|------:|------:|
| tt | 0.456 | 0.456 |
| ss_cold | 0.444 | 0.452 |
| ff_hot | 0.462 | 0.461 |
| fs, 27 C | 0.521 | 0.502 |
| sf, 27 C | 0.390 | 0.409 |
| sf, -40 C | 0.381 | 0.403 |

No new device has a terminal on VOUT or on a pump node. The detector, the NAND, the start inverter and the delay line sit between VDD and VSS, and the detector's gate is the opposite plate, which swings between VSS and VDD.

## 2 Figures

The table below gives the steady bench at 0.5 mA from `signoff run signoff/kordo.toml` on commit ad8f600, with the level shifter, booster and transfer stage extracted and the non-overlap generator and plate drivers as schematics. The release 1 figures beside them are from the README and the plates and lead window notes.

| Figure | tt | ss_cold | ff_hot | Release 1 |
|--------|---:|--------:|-------:|-----------|
| lead at 2.5 V (ns) | 2.68 | 2.68 | 2.65 | 1.41 to 1.45 |
| lead at 1.7 V (ns) | 5.89 | 7.11 | 4.96 | 2.37 to 3.49 |
| back-conduction at 2.5 V (pC) | 0.57 | 0.60 | 0.57 | 1.17 to 2.26 |
| back-conduction at 2.5 V, no load (pC) | 1.51 | 1.36 | 1.71 | 3.94 at ff_hot |
| rising and falling ramp at 2.5 V (ns) | 2.33, 3.00 | 2.22, 2.78 | 2.42, 3.21 | 2.37 to 2.41, 2.72 to 3.09 |
| rising plate at 90 % at 2.5 V (ns) | 8.60 | 8.39 | 8.73 | 6.86 to 7.26 |
| rising plate at 90 % at 1.7 V (ns) | 16.6 | 18.7 | 14.9 | 14.7 at ss_cold, 11.9 at ff_hot |

The rising plate now ends about 1.5 ns later at 2.5 V and 4.0 ns later at ss_cold and 1.7 V, which costs VOUT 9 mV there. The race of UP against the incoming gate stays at 1.27 ns or more (ff_hot, 2.5 V, no load) against the 0.5 ns it needs.

The rows of the specification and of the design review move as listed below, from the same run.

| Row | Figure | Release 1 | Limit | Status |
|-----|-------:|----------:|------:|--------|
| vout_typical | 3.179 V | 3.185 V | at least 3.1 V | met |
| vout | 3.151 V (ss_cold) | 3.160 V | at least 3.1 V | met, 9 mV closer |
| startup | 2.65 us (ss_cold) | 2.65 us | at most 10 us | met |
| reverse_charge | 0.479 pC (ss_cold) | 0.463 pC | at most 2 pC | met |
| idle_current | 0.298 mA | 0.309 mA | at most 0.5 mA | met |
| efficiency | 74.5 % | 74.1 % | at least 60 % | met |
| model_agreement | 1.12 % (ss_cold) | 1.08 % | at most 3 % | met |
| device_voltage | 5.18 V (ss_cold, no load) | 5.18 V | at most 5.5 V | met |
| plate_lead | 2.65 ns (ff_hot, 2.5 V) | 1.405 ns | at least 1.2 ns | met |
| bounce_ratio_cycle | 0.553 | 0.450 | at most 0.6 | met, closer |
| bounce_ratio | 3.96 | 0.450 | at most 0.6 | missed (section 3.3) |

The plate_lead row at the fs crossings is given in section 4.

## 3 Attempts

### 3.1 Segments gated with the delay line running from PU

The first attempt kept the delay line running from PU and added the detector to every segment's gate, so that each segment turned on at the later of its own tap and the detector. By the time the falling plate passed mid-swing the line had reached three segments (64 um), which then turned on together. The rising plate's 10 % to 90 % ramp fell from 2.3 ns to 1.09 ns, and Kordo's bounce at tt and 2.5 V rose to 48.4 mV (whole-cycle ratio 0.847), against 22.0 mV for the release 1 driver in the same circuits. The lead was 2.01 ns at tt, 1.88 ns at fs and 1.81 ns at fs and -40 C, all at 2.5 V. Figures are from `signoff sim signoff/kordo.toml steady --corner tt --at vdd=2.5 --at iload=5e-4`, the same on bench/records/crossings.toml at fs and fs_cold, and `signoff sim signoff/kordo.toml bounce --corner tt`, on the circuits of ad8f600 with that driver, drawn blocks extracted. The release 1 figure is from a copy of the bounce bench cut to 2 us. The fix starts the delay line at the detector, so the segments follow one another from the start.

### 3.2 Delay line started by the detector, first segment alone

With the whole pull-up chain started by the detector and the release 1 segments (8 um alone for the first step), the rising plate took 3 ns or more to reach mid-swing. The lead grew to 4.31 ns at tt and 2.5 V and the rising plate ended 10.35 ns after the clock edge, against 7.2 ns before. A 24 um first segment brought the lead to 3.38 ns, and the first two segments (8 um and 16 um) on together with one step less in the line brought it to 3.19 ns. These cost VOUT at ss_cold and 1.7 V: 3.1457 V and 3.1473 V against 3.1594 V for the release 1 driver in the same bench. Lead figures are from a copy of the steady bench cut to 2 us, VOUT from `signoff sim signoff/kordo.toml steady --corner ss_cold --at vdd=1.7` (vout_late), all on the circuits of ad8f600 with the trial driver, drawn blocks extracted. The fix puts 40 um on at the start (24 um and 16 um) and shortens the first step to 6 um of resistor, which gives the 2.68 ns and 3.151 V of section 2.

### 3.3 Bounce against the conventional doubler

Both netlists share the plate driver, so the conventional doubler gets the detector too. Its plates now lead by 3.3 ns to 3.6 ns instead of -0.08 ns, its shoot-through no longer coincides with the rising plate, and its largest deviation of die VDD moves from 7.6 ns to between 15.8 ns and 21.0 ns after the clock edge. Within the 10 ns window it reads only 4.4 mV to 5.1 mV, so the bounce_ratio row reads 3.14 to 4.87 at the three corners (3.96 at tt) and cannot be met by any Kordo bounce near the present 14 mV to 25 mV. The whole-cycle figure of the conventional doubler is 32.1 mV to 33.4 mV, which gives the bounce_ratio_cycle row 0.553 at tt (0.779 at ss_cold and 0.430 at ff_hot, where no row binds it).

The table below gives the trials on the bounce, at tt, 2.5 V and 0.5 mA, from a copy of the bounce bench cut to 2 us, on the circuits of ad8f600 with the trial driver and drawn blocks extracted. The product driver reads 18.4 mV and 0.553 there, as in the full bench.

| Trial | Kordo (mV) | Conventional, windowed, whole cycle (mV) | Whole-cycle ratio |
|-------|-----------:|-----------------------------------------:|------------------:|
| product driver | 18.4 | 4.7, 33.4 | 0.553 |
| an earlier form of the product driver, with the release 1 input buffers unused on PU and a third line stage loading the last tap | 14.0 | 4.7, 28.9 | 0.484 |
| one 40 um first segment driven by a NAND of PU and the detector | 18.9 | 5.0, 30.0 | 0.630 |
| fourth segment's gate driver at 4 um or 2 um | 14.4 | 4.7, 22.2 to 22.6 | 0.637 to 0.649 |
| third at 2 um and fourth at 4 um | 14.5 | 4.8, 21.7 | 0.666 |
| conventional netlist's OPPOSITE tied to VSS, product driver | 18.4 | 21.2, 21.2 | 0.869 |
| conventional netlist's OPPOSITE tied to VSS, 40 um first segment | 19.0 | 29.4, 29.4 | 0.646 |

Kordo's own bounce moves between 14 mV and 29 mV with changes of a fraction of a nanosecond in when the segments turn on against the 2.8 ns ring, and every change that lowered it lowered the conventional doubler's bounce as well. A conventional netlist with the detector held off keeps its peak inside the window but reads only 21 mV to 29 mV, because the new first segments move its plates differently too. No trial met the bounce_ratio row, and the product keeps the driver with the best margin on the whole-cycle row among those without unused devices.

## 4 Crossings

The plate_lead row at the fs crossings, at 0.5 mA, is given below from `signoff sim bench/records/crossings.toml steady --corner fs,fs_cold --at vdd=V --at iload=5e-4 --samples 0` on commit ad8f600.

| Corner | Lead at 2.5 V (ns) | Lead at 1.7 V (ns) | Back-conduction at 2.5 V (pC) |
|--------|-------------------:|-------------------:|------------------------------:|
| fs | 2.51 | 5.40 | 0.56 |
| fs_cold | 2.33 | 5.55 | 0.60 |

Release 1 read 1.17 ns and 1.13 ns at 2.5 V there. The lead at fs and -40 C is the lowest of every run made here, because the detector trips earliest at fs (0.50 of VDD at 2.5 V) and the pull-up PMOS, the stronger device at fs, lifts the rising plate fastest at -40 C (a 2.11 ns ramp against 2.33 ns at tt). It still holds 1.1 ns above the row. VOUT in the same runs at 1.7 V is 3.179 V at fs and 3.187 V at fs and -40 C.

## 5 Not run

The fairness sweep (`make fairness`) was not rerun with the new driver, nor were the other crossings, the block benches at the crossings, the substrate record or the datasheet curves.
