* ------------------------------------------------------------------
* enable.sp  Kordo over EN edges placed about the CLK edges
* ------------------------------------------------------------------
* Included by the deck that bench/enable.tcl writes, after the kit
* header and the cells, with tclk, tsettle and tstop set and the EN
* source VENABLE placed. The body sits at this level so that .probe
* reaches the pins of Xtransfer.
.include ../circuit/kordo_body.sp

.csparam settle_start={tsettle - 2 * tclk}
.csparam settle_middle={tsettle - tclk}
.csparam settle_end={tsettle}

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

* transfer pins OUTL and OUTR, by position
.probe I(Xtransfer,3) I(Xtransfer,4)
.save V(CLK) V(EN) V(VOUT) V(PLATEL) V(PLATER) V(Xnonoverlap.enq)

.option method=gear maxord=2
.tran 0.1n {tstop} 0 0.1n

.control
run

* settling, over the two periods before the first EN edge
* VOUT still moves by 0.1 mV to 0.5 mV a period here. The phases do not
* depend on VOUT, and at ss_cold the reverse charge of the settled edges
* changed by 0.002 pC over the whole sequence, so 1 mV a period is bound
* enough.
meas tran vout_early avg V(VOUT) from=$&settle_start to=$&settle_middle
meas tran vout_late  avg V(VOUT) from=$&settle_middle to=$&settle_end
let drift_mv = abs(vout_late - vout_early) * 1e3
echo "vout_drift_mv = $&drift_mv"
if drift_mv gt 1
  echo "error: VOUT drifted $&drift_mv mV in the last period before the EN edges, not settled"
  quit 1
end

set wr_singlescale
set wr_vecnames
wrdata enable_plates.txt v(clk) v(en) v(platel) v(plater) v(xnonoverlap.enq)
wrdata enable_pins.txt v(clk) xtransfer:outl#branch xtransfer:outr#branch
.endc
