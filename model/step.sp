kordo load step from 0.5 mA to 1 mA, from the pumped state
* ------------------------------------------------------------------
* step.sp  Kordo load step for the model comparison
* ------------------------------------------------------------------
.include ../circuit/kordo_body.sp

.param vdd=2.1 iload=0.5m istep=1m tclk=200n
.param tstep=4.05u tafter=7u
.csparam step_at={tstep}
.csparam before_from={tstep - 1u}
.csparam after_from={tstep + tafter - 1u}
.csparam step_end={tstep + tafter}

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
* Load, stepped over 1 ns half way through a half period
* ------------------------------------------------------------------
XOUTCAP VOUT   VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=275
VSTEP   STEP   0    PWL(0 0 {tstep} 0 {tstep + 1n} 1)
BLOAD   VOUT   VSS  I = ({iload} + ({istep} - {iload}) * V(STEP)) * min(max(V(VOUT,VSS), 0), 1)

* ------------------------------------------------------------------
* Pumped state
* ------------------------------------------------------------------
.ic V(VOUT)={2*vdd - 400*iload - 0.05} V(PUMPL)={vdd} V(PUMPR)={2*vdd}
+   V(PLATEL)=0 V(PLATER)={vdd} V(Xnonoverlap.mst)={vdd}

.save V(CLK) V(VOUT)

.option method=gear maxord=2
.tran 0.05n {tstep + tafter} 0 0.05n

.control
set num_threads=1
run

* levels before the step and at the end, for the record's own checks
meas tran vout_before avg V(VOUT) from=$&before_from to=$&step_at
meas tran vout_after  avg V(VOUT) from=$&after_from to=$&step_end
echo "step_at = $&step_at"

set wr_singlescale
set wr_vecnames
wrdata step_wave.txt v(clk) v(vout)
quit 0
.endc
.end
