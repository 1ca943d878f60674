kordo standby current and wake from standby
* ------------------------------------------------------------------
* standby.sp  Kordo standby supply current and wake time
* ------------------------------------------------------------------
* The body sits at this level so that .probe reaches the supply pins
* of each block.
.include ../circuit/kordo_body.sp

.param vdd=2.5 iload=0.5m tclk=200n
.param tsleep={tclk/2 + 30n} twake={tsleep + 20u} tstop={twake + 3u}
.param tmax=2n
.csparam tclk={tclk}
.csparam twake={twake}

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

* EN falls 30 ns after the first CLK rising edge and rises 30 ns after
* the rising edge 20 us later, away from the gate's sampling edge.
VENABLE ENSRC  0    PWL(0 {vdd} {tsleep} {vdd} {tsleep + 1n} 0 {twake} 0 {twake + 1n} {vdd})
RENABLE ENSRC  EN   200

* ------------------------------------------------------------------
* Load
* ------------------------------------------------------------------
* No load in standby. The load ramps in with EN's rising edge.
XOUTCAP VOUT   VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=275
BLOAD   VOUT   VSS  I = {iload} * min(max(V(VOUT,VSS), 0), 1) * min(max((time - {twake}) / 1n, 0), 1)

* ------------------------------------------------------------------
* Step control
* ------------------------------------------------------------------
* ngspice has one maximum step a run. The coarse tmax serves the
* standby, and from the wake on the corners of this source, which
* drives nothing, force a breakpoint every 0.2 ns. Since ngspice cuts
* the step to a tenth of the gap at each breakpoint and at most doubles
* it after, no step exceeds about 0.11 ns, and the mean is 0.045 ns.
VGRID   GRID   0    PULSE(0 1 {twake} 0.2n 0.2n 0.2n 0.8n)
RGRID   GRID   0    1k

* ------------------------------------------------------------------
* Pumped state at no load
* ------------------------------------------------------------------
* The pump makes two edges before the gate closes at 200 ns. That
* leaves VOUT in standby 1.6 mV above what 1 us of pumping leaves at tt
* and 1.7 V, with the same wake time.
.ic V(VOUT)={2*vdd - 0.05} V(PUMPL)={vdd} V(PUMPR)={2*vdd}
+   V(PLATEL)=0 V(PLATER)={vdd} V(Xnonoverlap.mst)={vdd}

* ngspice takes a pin by its position: the VDD pin of each block
.probe I(Xnonoverlap,5) I(Xplatel,6) I(Xplater,6) I(Xbooster,1)
.save V(CLK) V(EN) V(VOUT) V(VDD) I(VSUPPLY)

* At tt a 0.1 ns step through the standby moved the standby current by
* 1.4 % and no wake figure by more than 0.05 mV.
.option method=gear maxord=2
.tran 0.1n {tstop} 0 {tmax}

.control
run

* ------------------------------------------------------------------
* Standby current
* ------------------------------------------------------------------
* Two windows of 25 whole periods each, ending at the CLK rising edge
* before the wake.
let late_end = twake - 30e-9
let late_start = late_end - 5e-6
let early_start = late_start - 5e-6
meas tran isupply_early avg I(VSUPPLY) from=$&early_start to=$&late_start
meas tran isupply_late avg I(VSUPPLY) from=$&late_start to=$&late_end
let standby_current = -isupply_late * 1e6
let standby_current_early = -isupply_early * 1e6
let standby_window_ua = standby_current - standby_current_early
echo "standby_current = $&standby_current"
echo "standby_current_early = $&standby_current_early"
echo "standby_window_ua = $&standby_window_ua"
if abs(standby_window_ua) > 0.02
  echo "error: the standby current moved $&standby_window_ua uA between windows, not settled"
  quit 1
end

* die VDD over the first and last period of the window
let first_end = late_start + tclk
let last_start = late_end - tclk
meas tran vdd_first avg V(VDD) from=$&late_start to=$&first_end
meas tran vdd_last avg V(VDD) from=$&last_start to=$&late_end
let vdd_drift_uv = (vdd_last - vdd_first) * 1e6
echo "vdd_drift_uv = $&vdd_drift_uv"

* by block, positive into the block
meas tran inonoverlap avg xnonoverlap:vdd#branch from=$&late_start to=$&late_end
meas tran iplatel avg xplatel:vdd#branch from=$&late_start to=$&late_end
meas tran iplater avg xplater:vdd#branch from=$&late_start to=$&late_end
meas tran ibooster avg xbooster:vdd#branch from=$&late_start to=$&late_end
let standby_nonoverlap_ua = inonoverlap * 1e6
let standby_plates_ua = (iplatel + iplater) * 1e6
let standby_booster_ua = ibooster * 1e6
echo "standby_nonoverlap_ua = $&standby_nonoverlap_ua"
echo "standby_plates_ua = $&standby_plates_ua"
echo "standby_booster_ua = $&standby_booster_ua"

* The decoupling and the wires on VDD carry no mean current while die
* VDD stands still, so what the blocks leave over is integration error.
let standby_error_ua = standby_current - standby_nonoverlap_ua - standby_plates_ua - standby_booster_ua
echo "standby_error_ua = $&standby_error_ua"
if abs(standby_error_ua) > 0.02
  echo "error: $&standby_error_ua uA of the standby current is integration error"
  quit 1
end

* VOUT through the standby
meas tran vout_sleep find V(VOUT) at=$&late_start
meas tran vout_before_wake find V(VOUT) at=$&late_end
let vout_droop_mv = (vout_sleep - vout_before_wake) * 1e3
echo "vout_droop_mv = $&vout_droop_mv"

* ------------------------------------------------------------------
* Wake
* ------------------------------------------------------------------
set wr_singlescale
set wr_vecnames
wrdata standby_wake.txt v(clk) v(en) v(vout)
.endc
.end
