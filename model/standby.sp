* ------------------------------------------------------------------
* standby.sp  Kordo standby current with CLK running, for the model
* ------------------------------------------------------------------
* Included by the deck that model/bench.tcl writes, after the kit
* header, the cells and circuit/kordo_body.sp, with vdd and step_max
* set.

* ------------------------------------------------------------------
* Run length and windows
* ------------------------------------------------------------------
* EN falls before the first CLK rising edge, so the clock gate closes
* at the CLK falling edge at 200 ns and the last pumped half cycle ends
* at 300 ns. The supply current still falls by about 1 % a microsecond
* at 2 us, so the windows are the last two of five microseconds. Both
* hold whole clock cycles of 200 ns.
.param tclk=200n ten=50n tpump=300n tgrid=0.1n tstop=5u window=1u
.csparam settle_start={tstop - 2 * window}
.csparam window_start={tstop - window}
.csparam window_end={tstop}

* ------------------------------------------------------------------
* Supply through the package onto on-die decoupling
* ------------------------------------------------------------------
VSUPPLY SUPPLY 0    {vdd}
LPKG    SUPPLY PKG  2n
RPKG    PKG    VDD  0.5
XDECAP  VDD    VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
VGROUND VSS    0    0

VCLOCK  CLKSRC 0    PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
RCLOCK  CLKSRC CLK  200
VENABLE ENSRC  0    PWL(0 {vdd} {ten} {vdd} {ten + 1n} 0)
RENABLE ENSRC  EN   200

* ------------------------------------------------------------------
* Output capacitor, no load
* ------------------------------------------------------------------
XOUTCAP VOUT   VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=275

* ------------------------------------------------------------------
* Time step
* ------------------------------------------------------------------
* ngspice takes one maximum step a run. The corners of this source
* force a time point every 0.1 ns while the pump runs, and step_max
* holds for the rest of the run.
VGRID   GRID   0    PULSE(0 1 0 {tgrid} {tgrid} {tgrid} {3 * tgrid} {tpump / (3 * tgrid)})
RGRID   GRID   0    1k

* ------------------------------------------------------------------
* Pumped state
* ------------------------------------------------------------------
.ic V(VOUT)={2*vdd - 0.05} V(PUMPL)={vdd} V(PUMPR)={2*vdd}
+   V(PLATEL)=0 V(PLATER)={vdd} V(Xnonoverlap.mst)={vdd}

.save V(CLK) V(VOUT) I(VSUPPLY) V(PLATEL) V(PLATER)

* A clock edge in standby draws only 7 fC to 10 fC from VDD, about the
* default charge tolerance of 10 fC, with which the figure moved by 4 %
* between a 1 ns and a 0.1 ns step at ff_hot. With 0.1 fC the two steps
* agree within 0.5 %.
.option method=gear maxord=2 chgtol=1e-16
.tran 0.1n {tstop} 0 {step_max}

.control
set num_threads=1
run

* plates at rest through both windows
meas tran platel_low  min V(PLATEL) from=$&settle_start to=$&window_end
meas tran platel_high max V(PLATEL) from=$&settle_start to=$&window_end
meas tran plater_low  min V(PLATER) from=$&settle_start to=$&window_end
meas tran plater_high max V(PLATER) from=$&settle_start to=$&window_end
let plate_swing = max(platel_high - platel_low, plater_high - plater_low)
echo "plate_swing = $&plate_swing"
if plate_swing > 0.1
  echo "error: a plate moved $&plate_swing V in standby, the pump has not stopped"
  quit 1
end

* settling
meas tran vout_early avg V(VOUT) from=$&settle_start to=$&window_start
meas tran vout_late  avg V(VOUT) from=$&window_start to=$&window_end
let drift_mv = abs(vout_late - vout_early) * 1e3
echo "vout_drift_mv = $&drift_mv"
if drift_mv > 2
  echo "error: VOUT drifted $&drift_mv mV into the last window, not settled"
  quit 1
end

* mean supply current over whole clock cycles, settled to 2 %
meas tran isupply_early avg I(VSUPPLY) from=$&settle_start to=$&window_start
meas tran isupply_late  avg I(VSUPPLY) from=$&window_start to=$&window_end
let iin_ua = -isupply_late * 1e6
let iin_drift_pct = 100 * abs(isupply_late - isupply_early) / abs(isupply_late)
echo "vout = $&vout_late"
echo "iin_ua = $&iin_ua"
echo "iin_drift_pct = $&iin_drift_pct"
if iin_drift_pct > 2
  echo "error: the standby current moved $&iin_drift_pct % into the last window, not settled"
  quit 1
end
quit 0
.endc
.end
