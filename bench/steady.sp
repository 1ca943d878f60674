kordo steady state from the pumped state
* ------------------------------------------------------------------
* steady.sp  Kordo reverse charge, supply current, efficiency
* ------------------------------------------------------------------
* The body sits at this level so that .probe reaches the pins of
* Xtransfer and Xbooster.
.include ../circuit/kordo_body.sp

.param vdd=2.5 iload=0.5m
.csparam iload={iload}
.csparam vdd={vdd}

* ------------------------------------------------------------------
* Supply through the package onto on-die decoupling
* ------------------------------------------------------------------
VSUPPLY SUPPLY 0    {vdd}
LPKG    SUPPLY PKG  2n
RPKG    PKG    VDD  0.5
XDECAP  VDD    VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
VGROUND VSS    0    0

VCLOCK  CLKSRC 0    PULSE(0 {vdd} 100n 1n 1n 99n 200n)
RCLOCK  CLKSRC CLK  200

* ------------------------------------------------------------------
* Load
* ------------------------------------------------------------------
XOUTCAP VOUT   VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=275
BLOAD   VOUT   VSS  I = {iload} * min(max(V(VOUT,VSS), 0), 1)

* ------------------------------------------------------------------
* Pumped state
* ------------------------------------------------------------------
* CLK starts low, so the right plate is up and the left one down.
.ic V(VOUT)={2*vdd - 400*iload - 0.05} V(PUMPL)={vdd} V(PUMPR)={2*vdd}
+   V(PLATEL)=0 V(PLATER)={vdd}

* ngspice takes a pin by its position: OUTL, OUTR and the booster's VDD
.probe I(Xtransfer,3) I(Xtransfer,4) I(Xbooster,1)
.save V(CLK) V(VOUT) V(SUPPLY) I(VSUPPLY) V(PLATEL) V(PLATER) V(PUMPL) V(PUMPR)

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
echo "iin = $&iin"
echo "efficiency = $&efficiency"

* plate lead and highest pump voltage
let mid = $&vdd / 2
meas tran rise_l when V(PLATEL)=$&mid rise=1 from=3u
meas tran fall_r when V(PLATER)=$&mid fall=1 from=3u
meas tran rise_r when V(PLATER)=$&mid rise=1 from=3u
meas tran fall_l when V(PLATEL)=$&mid fall=1 from=3u
let lead_ph1_ns = (fall_r - rise_l) * 1e9
let lead_ph2_ns = (fall_l - rise_r) * 1e9
echo "lead_ph1_ns = $&lead_ph1_ns"
echo "lead_ph2_ns = $&lead_ph2_ns"
meas tran pumpl_max max V(PUMPL) from=3u to=4u
meas tran pumpr_max max V(PUMPR) from=3u to=4u
let pump_max = max(pumpl_max, pumpr_max)
echo "pump_max = $&pump_max"

* pin currents for the per-edge charges
set wr_singlescale
set wr_vecnames
wrdata steady_pins.txt v(clk) xtransfer:outl#branch xtransfer:outr#branch xbooster:vdd#branch
.endc
.end
