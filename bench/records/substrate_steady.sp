* ------------------------------------------------------------------
* substrate_steady.sp  Steady state with the vertical PNP at each drain
* ------------------------------------------------------------------
* The steady bench at a heavy load, from the pumped state.
.include ../../circuit/kordo_body.sp
.include substrate_pnp.sp

.param vdd=2.5 iload=2m tclk=200n
.csparam vdd={vdd}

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
VENABLE ENSRC  0    {vdd}
RENABLE ENSRC  EN   200

* ------------------------------------------------------------------
* Load
* ------------------------------------------------------------------
XOUTCAP VOUT   VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=275
BLOAD   VOUT   VSS  I = {iload} * min(max(V(VOUT,VSS), 0), 1)

* ------------------------------------------------------------------
* Pumped state
* ------------------------------------------------------------------
* Output resistance of about 450 ohm at the heavier load
.ic V(VOUT)={2*vdd - 450*iload - 0.05} V(PUMPL)={vdd} V(PUMPR)={2*vdd}
+   V(PLATEL)=0 V(PLATER)={vdd} V(Xnonoverlap.mst)={vdd}

.option method=gear maxord=2
.save V(CLK) V(VOUT) V(PUMPL) V(PUMPR) I(VSUBSTRATE)

.control
tran 0.05n 5u 0 0.05n

* settling
meas tran vout_early avg V(VOUT) from=3u to=4u
meas tran vout_late  avg V(VOUT) from=4u to=5u
let drift_mv = abs(vout_late - vout_early) * 1e3
echo "vout_drift_mv = $&drift_mv"
if drift_mv > 2
  echo "error: VOUT drifted $&drift_mv mV in the last microsecond, not settled"
  quit 1
end
echo "vout = $&vout_late"

* pump node above VOUT, the emitter-base voltage of the worst PNP
let above = max(V(PUMPL), V(PUMPR)) - V(VOUT)
meas tran pump_over_vout max above from=4u to=5u
meas tran pumpl_min min V(PUMPL) from=4u to=5u
meas tran pumpr_min min V(PUMPR) from=4u to=5u
let pump_min = min(pumpl_min, pumpr_min)
echo "pump_over_vout = $&pump_over_vout"
echo "pump_min = $&pump_min"

set wr_singlescale
set wr_vecnames
wrdata substrate.txt v(clk) v(vout) v(pumpl) v(pumpr) i(vsubstrate)
.endc
