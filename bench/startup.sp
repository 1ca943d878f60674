kordo start-up from 0 V
* ------------------------------------------------------------------
* startup.sp  Kordo start-up and settled VOUT
* ------------------------------------------------------------------
.include ../circuit/kordo.sp

.param vdd=1.7 iload=0.5m tclk=200n
.csparam iload={iload}

* ------------------------------------------------------------------
* Supply through the package onto on-die decoupling
* ------------------------------------------------------------------
* VDD ramps over 1 us with CLK held low, then CLK runs.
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
* Doubler and its load
* ------------------------------------------------------------------
XDUT    CLK EN VDD VOUT VSS kordo
XOUTCAP VOUT   VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=275
* sinks iload above 1 V and falls linearly to zero at 0 V
BLOAD   VOUT   VSS  I = {iload} * min(max(V(VOUT,VSS), 0), 1)

* A 0.2 ns step moved VOUT by 0.04 mV and t_start by 1 ns at ss_cold
* against 0.1 ns.
.option method=gear maxord=2
.tran 0.2n 13u 0 0.2n
.save V(VOUT)

.control
run
* a measure named vout would hide the node vector, so print it by hand
meas tran vout_mean avg V(VOUT) from=12u to=13u
let target = 0.9 * vout_mean
meas tran t_reach when V(VOUT)=$&target rise=1
let t_start = t_reach * 1e6
echo "vout = $&vout_mean"
echo "t_start = $&t_start"
.endc
.end
