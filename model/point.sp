* ------------------------------------------------------------------
* point.sp  Kordo at one load, pumped state, for the model fit
* ------------------------------------------------------------------
* Included by the decks that model/bench.tcl writes, after the kit
* header, the cells and circuit/kordo_body.sp, with vdd and iload set.

* ------------------------------------------------------------------
* Run length and windows
* ------------------------------------------------------------------
* Every figure comes from the last window, and the window before it
* shows that the run has settled. The bench reads the windows from the
* log. A window must hold whole clock cycles of 200 ns.
.param tclk=200n tstop=4u window=1u probe_current=100u
.csparam settle_start={tstop - 2 * window}
.csparam window_start={tstop - window}
.csparam window_end={tstop}
.csparam probe_current={probe_current}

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

* copies of the output capacitor and of one flying capacitor, charged
* by a known current, for their values at this corner's MIM model
XCPROBE CPROBE 0    sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=275
ICPROBE 0      CPROBE {probe_current}
RCPROBE CPROBE 0    1e12

XFPROBE FPROBE 0    sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=165
IFPROBE 0      FPROBE {probe_current}
RFPROBE FPROBE 0    1e12

* ------------------------------------------------------------------
* Pumped state
* ------------------------------------------------------------------
.ic V(VOUT)={2*vdd - 400*iload - 0.05} V(PUMPL)={vdd} V(PUMPR)={2*vdd}
+   V(PLATEL)=0 V(PLATER)={vdd} V(Xnonoverlap.mst)={vdd} V(CPROBE)={2*vdd - 0.6} V(FPROBE)={vdd - 0.6}

.save V(CLK) V(VDD) V(VOUT) I(VSUPPLY) V(CPROBE) V(FPROBE)

* The 1 mA run at ss_cold still settles slowly after 3 us, so these runs
* keep 4 us where the steady bench takes 3 us.
.option method=gear maxord=2
.tran 0.1n {tstop} 0 0.1n

.control
set num_threads=1
run

echo "window_start = $&window_start"
echo "window_end = $&window_end"
echo "probe_current = $&probe_current"

* settling
meas tran vout_early avg V(VOUT) from=$&settle_start to=$&window_start
meas tran vout_late  avg V(VOUT) from=$&window_start to=$&window_end
let drift_mv = abs(vout_late - vout_early) * 1e3
echo "vout_drift_mv = $&drift_mv"
if drift_mv > 2
  echo "error: VOUT drifted $&drift_mv mV into the last window, not settled"
  quit 1
end

* mean output and supply current over whole clock cycles
meas tran isupply avg I(VSUPPLY) from=$&window_start to=$&window_end
let iin_ma = -isupply * 1e3
echo "vout = $&vout_late"
echo "iin_ma = $&iin_ma"

set wr_singlescale
set wr_vecnames
wrdata point_wave.txt v(clk) v(vdd) v(vout) v(cprobe) v(fprobe)
quit 0
.endc
.end
