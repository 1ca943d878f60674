kordo steady state from the pumped state
* ------------------------------------------------------------------
* steady.sp  Kordo reverse charge, supply current, efficiency
* ------------------------------------------------------------------
* The body sits at this level so that .probe reaches the pins of
* Xtransfer and Xbooster.
.include ../circuit/kordo_body.sp

.param vdd=2.5 iload=0.5m tclk=200n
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
* CLK starts low, so the right plate is up and the left one down. The
* clock gate starts open, as it is while EN is high.
.ic V(VOUT)={2*vdd - 400*iload - 0.05} V(PUMPL)={vdd} V(PUMPR)={2*vdd}
+   V(PLATEL)=0 V(PLATER)={vdd} V(Xnonoverlap.mst)={vdd}

* ngspice takes a pin by its position: OUTL, OUTR and VOUT of the
* transfer stage, and the booster's VDD
.probe I(Xtransfer,3) I(Xtransfer,4) I(Xtransfer,5) I(Xbooster,1)
.save V(CLK) V(VOUT) V(SUPPLY) I(VSUPPLY) V(PLATEL) V(PLATER) V(PUMPL) V(PUMPR)
.save V(LSL) V(LSR) V(Xtransfer.GL) V(Xtransfer.GR)
.save V(Xshiftl.Q) V(Xshiftl.QB) V(Xshiftr.Q) V(Xshiftr.QB)

* The run lasts fifteen clock periods and the last five are measured.
* VOUT settles in a fixed number of periods whatever the clock, since
* the slow-switching resistance scales with the period. At 5 MHz a
* 0.1 ns step moved no figure at tt by more than 0.4 % against 0.05 ns,
* and the step scales with the period too.
.csparam settle_start={5*tclk}
.csparam window_start={10*tclk}
.csparam window_end={15*tclk}
.option method=gear maxord=2
.tran {tclk/2000} {15*tclk} 0 {tclk/2000}

.control
run

* settling
meas tran vout_early avg V(VOUT) from=$&settle_start to=$&window_start
meas tran vout_late  avg V(VOUT) from=$&window_start to=$&window_end
let drift_mv = abs(vout_late - vout_early) * 1e3
echo "vout_drift_mv = $&drift_mv"
if drift_mv > 2
  echo "error: VOUT drifted $&drift_mv mV into the measured window, not settled"
  quit 1
end
echo "vout = $&vout_late"

* supply current and efficiency
let psupply = -V(SUPPLY) * I(VSUPPLY)
let pload = V(VOUT) * $&iload
meas tran isupply avg I(VSUPPLY) from=$&window_start to=$&window_end
meas tran psupply_mean avg psupply from=$&window_start to=$&window_end
meas tran pload_mean avg pload from=$&window_start to=$&window_end
let iin = -isupply * 1e3
let efficiency = 100 * pload_mean / psupply_mean
echo "iin = $&iin"
echo "efficiency = $&efficiency"

* plate lead, positive while the falling plate leads
let mid = $&vdd / 2
meas tran rise_l when V(PLATEL)=$&mid rise=1 from=$&window_start
meas tran fall_r when V(PLATER)=$&mid fall=1 from=$&window_start
meas tran rise_r when V(PLATER)=$&mid rise=1 from=$&window_start
meas tran fall_l when V(PLATEL)=$&mid fall=1 from=$&window_start
let lead_ph1_ns = (rise_l - fall_r) * 1e9
let lead_ph2_ns = (rise_r - fall_l) * 1e9
let lead_ns = min(lead_ph1_ns, lead_ph2_ns)
echo "lead_ph1_ns = $&lead_ph1_ns"
echo "lead_ph2_ns = $&lead_ph2_ns"
echo "lead_ns = $&lead_ns"

* plate ramps, 10 % to 90 % of VDD, and first motion after CLK
* The CLK rising edge raises PLATEL and lowers PLATER.
let low = 0.1 * $&vdd
let high = 0.9 * $&vdd
let start_up = 0.05 * $&vdd
let start_down = 0.95 * $&vdd
meas tran clk_rise when V(CLK)=$&mid rise=1 from=$&window_start
meas tran clk_fall when V(CLK)=$&mid fall=1 from=$&window_start
meas tran ramp_rise_l trig V(PLATEL) val=$&low rise=1 td=clk_rise targ V(PLATEL) val=$&high rise=1 td=clk_rise
meas tran ramp_fall_r trig V(PLATER) val=$&high fall=1 td=clk_rise targ V(PLATER) val=$&low fall=1 td=clk_rise
meas tran ramp_rise_r trig V(PLATER) val=$&low rise=1 td=clk_fall targ V(PLATER) val=$&high rise=1 td=clk_fall
meas tran ramp_fall_l trig V(PLATEL) val=$&high fall=1 td=clk_fall targ V(PLATEL) val=$&low fall=1 td=clk_fall
let ramp_rise_ns = max(ramp_rise_l, ramp_rise_r) * 1e9
let ramp_fall_ns = max(ramp_fall_l, ramp_fall_r) * 1e9
let ramp_rise_min_ns = min(ramp_rise_l, ramp_rise_r) * 1e9
let ramp_fall_min_ns = min(ramp_fall_l, ramp_fall_r) * 1e9
echo "ramp_rise_ns = $&ramp_rise_ns"
echo "ramp_rise_min_ns = $&ramp_rise_min_ns"
echo "ramp_fall_ns = $&ramp_fall_ns"
echo "ramp_fall_min_ns = $&ramp_fall_min_ns"
meas tran move_l when V(PLATEL)=$&start_up rise=1 td=clk_rise
meas tran move_r when V(PLATER)=$&start_down fall=1 td=clk_rise
meas tran end_l when V(PLATEL)=$&high rise=1 td=clk_rise
let first_motion_ns = (min(move_l, move_r) - clk_rise) * 1e9
let rise_end_ns = (end_l - clk_rise) * 1e9
echo "first_motion_ns = $&first_motion_ns"
echo "rise_end_ns = $&rise_end_ns"

* break and race at the CLK rising edge
* break_ns: the outgoing gate GR is within 0.1 V of VOUT this long before
* the falling plate moves. race_ns: the incoming gate GL is still within
* 0.5 V of VOUT this long after PUMPL has risen past VOUT.
let gr_below = V(Xtransfer.GR) - V(VOUT)
let gl_below = V(Xtransfer.GL) - V(VOUT)
let pumpl_above = V(PUMPL) - V(VOUT)
meas tran gr_off when gr_below=-0.1 rise=1 td=clk_rise
meas tran gl_on when gl_below=-0.5 fall=1 td=clk_rise
meas tran pumpl_past when pumpl_above=0 rise=1 td=clk_rise
let break_ns = (move_r - gr_off) * 1e9
let race_ns = (gl_on - pumpl_past) * 1e9
echo "break_ns = $&break_ns"
echo "race_ns = $&race_ns"

* highest pump voltage
meas tran pumpl_max max V(PUMPL) from=$&window_start to=$&window_end
meas tran pumpr_max max V(PUMPR) from=$&window_start to=$&window_end
let pump_max = max(pumpl_max, pumpr_max)
echo "pump_max = $&pump_max"

* largest gate-source and gate-drain voltage of the PMOS on VOUT
let v_ma = max(max(abs(V(VOUT) - V(LSL)), abs(V(Xtransfer.GL) - V(LSL))), max(abs(V(VOUT) - V(LSR)), abs(V(Xtransfer.GR) - V(LSR))))
let v_m4 = max(max(abs(V(VOUT) - V(Xtransfer.GL)), abs(V(PUMPL) - V(Xtransfer.GL))), max(abs(V(VOUT) - V(Xtransfer.GR)), abs(V(PUMPR) - V(Xtransfer.GR))))
let v_lsl = max(max(abs(V(VOUT) - V(Xshiftl.Q)), abs(V(VOUT) - V(Xshiftl.QB))), max(abs(V(Xshiftl.Q) - V(Xshiftl.QB)), abs(V(LSL) - V(Xshiftl.QB))))
let v_lsr = max(max(abs(V(VOUT) - V(Xshiftr.Q)), abs(V(VOUT) - V(Xshiftr.QB))), max(abs(V(Xshiftr.Q) - V(Xshiftr.QB)), abs(V(LSR) - V(Xshiftr.QB))))
meas tran v_turnoff_max max v_ma from=$&window_start to=$&window_end
meas tran v_transfer_max max v_m4 from=$&window_start to=$&window_end
meas tran v_shiftl_max max v_lsl from=$&window_start to=$&window_end
meas tran v_shiftr_max max v_lsr from=$&window_start to=$&window_end
let v_shifter_max = max(v_shiftl_max, v_shiftr_max)
let v_device_max = max(max(v_turnoff_max, v_transfer_max), v_shifter_max)
echo "v_shifter_max = $&v_shifter_max"
echo "v_device_max = $&v_device_max"

* pin currents for the per-edge charges
set wr_singlescale
set wr_vecnames
wrdata steady_pins.txt v(clk) xtransfer:outl#branch xtransfer:outr#branch xtransfer:vout#branch xbooster:vdd#branch
.endc
.end
