conventional doubler steady state, supply figures
* ------------------------------------------------------------------
* conventional.sp  Conventional doubler idle current and efficiency
* ------------------------------------------------------------------
* Same supply path, clock, load and start as the steady bench, with the
* plain transfer stage in place of Kordo's.
.include ../../circuit/kordo_core.sp
Xtransfer PUMPL PUMPR VOUT VOUT VOUT LSL LSR VDD VSS transfer_conventional

.param vdd=2.5 iload=0.5m tclk=200n
.csparam iload={iload}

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
.ic V(VOUT)={2*vdd - 400*iload - 0.05} V(PUMPL)={vdd} V(PUMPR)={2*vdd}
+   V(PLATEL)=0 V(PLATER)={vdd} V(Xnonoverlap.mst)={vdd}

.save V(VOUT) V(SUPPLY) I(VSUPPLY)
.option method=gear maxord=2
.tran 0.05n 4u 0 0.05n

.control
run

* settling
meas tran vout_early avg V(VOUT) from=2u to=3u
meas tran vout_late  avg V(VOUT) from=3u to=4u
let drift_mv = abs(vout_late - vout_early) * 1e3
echo "vout_drift_mv = $&drift_mv"
if drift_mv > 2
  echo "error: VOUT drifted $&drift_mv mV in the last microsecond, not settled"
  quit 1
end

* supply current and efficiency
let psupply = -V(SUPPLY) * I(VSUPPLY)
let pload = V(VOUT) * $&iload
meas tran isupply avg I(VSUPPLY) from=3u to=4u
meas tran psupply_mean avg psupply from=3u to=4u
meas tran pload_mean avg pload from=3u to=4u
let iin = -isupply * 1e3
let efficiency = 100 * pload_mean / psupply_mean
echo "vout_mean = $&vout_late"
echo "iin = $&iin"
echo "efficiency = $&efficiency"
.endc
.end
