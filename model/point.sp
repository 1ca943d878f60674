* ------------------------------------------------------------------
* point.sp  Kordo at one load, pumped state, for the model fit
* ------------------------------------------------------------------
* Included by the decks that model/bench.tcl writes, after the kit
* header, the cells and circuit/kordo_body.sp, with vdd and iload set.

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

* output capacitor copy, charged by a known current
* It gives the output capacitance at this corner's MIM model.
XCPROBE CPROBE 0    sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=275
ICPROBE 0      CPROBE 100u
RCPROBE CPROBE 0    1e12

* ------------------------------------------------------------------
* Pumped state
* ------------------------------------------------------------------
.ic V(VOUT)={2*vdd - 400*iload - 0.05} V(PUMPL)={vdd} V(PUMPR)={2*vdd}
+   V(PLATEL)=0 V(PLATER)={vdd} V(CPROBE)={2*vdd - 0.6}

.save V(CLK) V(VDD) V(VOUT) I(VSUPPLY) V(CPROBE)

.option method=gear maxord=2
.tran 0.05n 4u 0 0.05n

.control
set num_threads=1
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

* mean output and supply current over five whole clock cycles
meas tran isupply avg I(VSUPPLY) from=3u to=4u
let iin_ma = -isupply * 1e3
echo "vout = $&vout_late"
echo "iin_ma = $&iin_ma"

* output capacitance, with the 0.3 pF output strap of the core
meas tran vprobe_start find V(CPROBE) at=3u
meas tran vprobe_end   find V(CPROBE) at=4u
let cout_pf = 100e-6 * 1e-6 / (vprobe_end - vprobe_start) * 1e12 + 0.3
echo "cout_pf = $&cout_pf"

set wr_singlescale
set wr_vecnames
wrdata point_wave.txt v(clk) v(vdd) v(vout)
quit 0
.endc
.end
