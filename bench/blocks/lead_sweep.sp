* ------------------------------------------------------------------
* lead_sweep.sp  Back-conduction and reverse charge against the lead
* ------------------------------------------------------------------
* Stand-in plate drivers: each final pull-up and pull-down is four
* 220 ohm switches that close one gap apart and all open at once, as
* the divided drivers do. The falling plate's first segment closes
* tfall after the clock edge and the rising plate's start later (lead
* positive: the falling plate leads). The outgoing UP falls at the clock
* edge, and the incoming UP rises tup after it, about when its plate
* is 60 % up.
.include ../../circuit/booster.sp
.include ../../circuit/transfer.sp
.include ../../circuit/level_shifter.sp

.param start=0.5n iload=0.5m gap=1n tfall=2n
.param half=100n
.param trise = {tfall + start}
.param tup = {trise + 1.5*gap}
.csparam vdd={vdd}

VDD     VDD    0    {vdd}
VCLK    CLK    0    PULSE(0 {vdd} 0 0.2n 0.2n {half - 0.2n} {2*half})

.model segment sw vt=0.5 vh=0.1 ron=220 roff=1g

* ------------------------------------------------------------------
* Stand-in plate drivers
* ------------------------------------------------------------------
VUL0 CUL0 0 PULSE(0 1 {trise + 0*gap} 0.1n 0.1n {half - trise - 0*gap - 0.2n} {2*half})
SUL0 VDD PLATEL CUL0 0 segment
VDL0 CDL0 0 PULSE(0 1 {half + tfall + 0*gap} 0.1n 0.1n {half - tfall - 0*gap - 0.2n} {2*half})
SDL0 PLATEL 0 CDL0 0 segment
VUR0 CUR0 0 PULSE(0 1 {half + trise + 0*gap} 0.1n 0.1n {half - trise - 0*gap - 0.2n} {2*half})
SUR0 VDD PLATER CUR0 0 segment
VDR0 CDR0 0 PULSE(0 1 {tfall + 0*gap} 0.1n 0.1n {half - tfall - 0*gap - 0.2n} {2*half})
SDR0 PLATER 0 CDR0 0 segment
VUL1 CUL1 0 PULSE(0 1 {trise + 1*gap} 0.1n 0.1n {half - trise - 1*gap - 0.2n} {2*half})
SUL1 VDD PLATEL CUL1 0 segment
VDL1 CDL1 0 PULSE(0 1 {half + tfall + 1*gap} 0.1n 0.1n {half - tfall - 1*gap - 0.2n} {2*half})
SDL1 PLATEL 0 CDL1 0 segment
VUR1 CUR1 0 PULSE(0 1 {half + trise + 1*gap} 0.1n 0.1n {half - trise - 1*gap - 0.2n} {2*half})
SUR1 VDD PLATER CUR1 0 segment
VDR1 CDR1 0 PULSE(0 1 {tfall + 1*gap} 0.1n 0.1n {half - tfall - 1*gap - 0.2n} {2*half})
SDR1 PLATER 0 CDR1 0 segment
VUL2 CUL2 0 PULSE(0 1 {trise + 2*gap} 0.1n 0.1n {half - trise - 2*gap - 0.2n} {2*half})
SUL2 VDD PLATEL CUL2 0 segment
VDL2 CDL2 0 PULSE(0 1 {half + tfall + 2*gap} 0.1n 0.1n {half - tfall - 2*gap - 0.2n} {2*half})
SDL2 PLATEL 0 CDL2 0 segment
VUR2 CUR2 0 PULSE(0 1 {half + trise + 2*gap} 0.1n 0.1n {half - trise - 2*gap - 0.2n} {2*half})
SUR2 VDD PLATER CUR2 0 segment
VDR2 CDR2 0 PULSE(0 1 {tfall + 2*gap} 0.1n 0.1n {half - tfall - 2*gap - 0.2n} {2*half})
SDR2 PLATER 0 CDR2 0 segment
VUL3 CUL3 0 PULSE(0 1 {trise + 3*gap} 0.1n 0.1n {half - trise - 3*gap - 0.2n} {2*half})
SUL3 VDD PLATEL CUL3 0 segment
VDL3 CDL3 0 PULSE(0 1 {half + tfall + 3*gap} 0.1n 0.1n {half - tfall - 3*gap - 0.2n} {2*half})
SDL3 PLATEL 0 CDL3 0 segment
VUR3 CUR3 0 PULSE(0 1 {half + trise + 3*gap} 0.1n 0.1n {half - trise - 3*gap - 0.2n} {2*half})
SUR3 VDD PLATER CUR3 0 segment
VDR3 CDR3 0 PULSE(0 1 {tfall + 3*gap} 0.1n 0.1n {half - tfall - 3*gap - 0.2n} {2*half})
SDR3 PLATER 0 CDR3 0 segment
CBPL    PLATEL 0    2.7p
CBPR    PLATER 0    2.7p
XCFL    PUMPL  PLATEL sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=165
XCFR    PUMPR  PLATER sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=165
CWPUL   PUMPL  0    0.5p
CWPUR   PUMPR  0    0.5p

* ------------------------------------------------------------------
* UP of each side
* ------------------------------------------------------------------
VUPL    UPL    0    PULSE(0 {vdd} {tup} 0.2n 0.2n {half - tup - 0.2n} {2*half})
VUPBL   UPBL   0    PULSE({vdd} 0 {tup} 0.2n 0.2n {half - tup - 0.2n} {2*half})
VUPR    UPR    0    PULSE(0 {vdd} {half + tup} 0.2n 0.2n {half - tup - 0.2n} {2*half})
VUPBR   UPBR   0    PULSE({vdd} 0 {half + tup} 0.2n 0.2n {half - tup - 0.2n} {2*half})

* ------------------------------------------------------------------
* Blocks under test and load
* ------------------------------------------------------------------
Xshiftl UPL UPBL LSL VOUT 0 level_shifter
Xshiftr UPR UPBR LSR VOUT 0 level_shifter
Xbooster VDD PUMPL PUMPR 0 booster
Xtransfer PUMPL PUMPR VOUT VOUT VOUT LSL LSR VDD 0 transfer
XOUTCAP VOUT   0    sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=275
BLOAD   VOUT   0    I = {iload} * min(max(V(VOUT), 0), 1)

.ic V(VOUT)={2*vdd - 400*iload - 0.05} V(PUMPL)={vdd} V(PUMPR)={2*vdd}
+   V(PLATEL)=0 V(PLATER)={vdd}
.probe I(Xtransfer,3) I(Xtransfer,4) I(Xbooster,1)
.save V(CLK) V(VOUT) V(PUMPL) V(PUMPR) V(PLATEL) V(PLATER)
.option method=gear maxord=2
.tran 0.05n 3u 0 0.05n
.control
run
meas tran vout_mean avg V(VOUT) from=2u to=3u
let mid = $&vdd / 2
meas tran rise_l when V(PLATEL)=$&mid rise=1 from=2.5u
meas tran fall_r when V(PLATER)=$&mid fall=1 from=2.5u
let lead_ns = (rise_l - fall_r) * 1e9
let low = 0.1 * $&vdd
let high = 0.9 * $&vdd
meas tran ramp_rise trig V(PLATEL) val=$&low rise=1 from=2.5u targ V(PLATEL) val=$&high rise=1 from=2.5u
meas tran ramp_fall trig V(PLATER) val=$&high fall=1 from=2.5u targ V(PLATER) val=$&low fall=1 from=2.5u
let ramp_rise_ns = ramp_rise * 1e9
let ramp_fall_ns = ramp_fall * 1e9
echo "lead_ns = $&lead_ns"
echo "ramp_rise_ns = $&ramp_rise_ns"
echo "ramp_fall_ns = $&ramp_fall_ns"
set wr_singlescale
set wr_vecnames
wrdata pins.txt v(clk) xtransfer:outl#branch xtransfer:outr#branch xbooster:vdd#branch
.endc
