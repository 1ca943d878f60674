* ------------------------------------------------------------------
* substrate_startup.sp  Start-up with the vertical PNP at each drain
* ------------------------------------------------------------------
* The start-up bench with the body at this level, so that the PNP
* reach the transfer gates and the level-shifter nodes by name.
.include ../../circuit/kordo_body.sp
.include substrate_pnp.sp

.param vdd=1.7 iload=0.5m tclk=200n
.csparam iload={iload}

* ------------------------------------------------------------------
* Supply through the package onto on-die decoupling
* ------------------------------------------------------------------
VSUPPLY SUPPLY 0    PWL(0 0 1u {vdd})
LPKG    SUPPLY PKG  2n
RPKG    PKG    VDD  0.5
XDECAP  VDD    VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
VGROUND VSS    0    0

VCLOCK  CLKSRC 0    PULSE(0 {vdd} 1u 1n 1n {tclk/2 - 1n} {tclk})
RCLOCK  CLKSRC CLK  200
* EN rises with the supply
VENABLE ENSRC  0    PWL(0 0 1u {vdd})
RENABLE ENSRC  EN   200

* ------------------------------------------------------------------
* Load
* ------------------------------------------------------------------
XOUTCAP VOUT   VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=275
BLOAD   VOUT   VSS  I = {iload} * min(max(V(VOUT,VSS), 0), 1)

.option method=gear maxord=2
.save V(CLK) V(VOUT) V(PUMPL) V(PUMPR) I(VSUBSTRATE)

.control
tran 0.1n 13u 0 0.1n
meas tran vout_mean avg V(VOUT) from=12u to=13u
let target = 0.9 * vout_mean
meas tran t_reach when V(VOUT)=$&target rise=1
let t_start = t_reach * 1e6
echo "vout = $&vout_mean"
echo "t_start = $&t_start"

* lowest pump voltage over the whole run, clock stopped or not
meas tran pumpl_min min V(PUMPL)
meas tran pumpr_min min V(PUMPR)
let pump_min = min(pumpl_min, pumpr_min)
echo "pump_min = $&pump_min"

set wr_singlescale
set wr_vecnames
wrdata substrate.txt v(clk) v(vout) v(pumpl) v(pumpr) i(vsubstrate)
.endc
