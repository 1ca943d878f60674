* ------------------------------------------------------------------
* lead_sweep.sp  Reverse charge against the plate lead
* ------------------------------------------------------------------
* Ideal plates with 1 ns edges through 40 ohm stand in for the plate
* drivers, so the lead delta can be set by hand. The falling plate
* starts delta after the rising one (negative: the falling one leads).
.include ../../circuit/booster.sp
.include ../../circuit/transfer.sp
.include ../../circuit/level_shifter.sp

.param delta=0.2n iload=0.5m edge=1n
.param half=100n

VDD     VDD    0    {vdd}
VCLK    CLK    0    PULSE(0 {vdd} 0 0.5n 0.5n {half - 0.5n} {2*half})
VLSA    LSA    0    PULSE(0 {vdd} 0.5n 0.5n 0.5n {half - 0.5n} {2*half})
VLSB    LSB    0    PULSE({vdd} 0 0.5n 0.5n 0.5n {half - 0.5n} {2*half})
VPLL    PLL    0    PULSE(0 {vdd} 4n {edge} {edge} {half - edge + delta} {2*half})
VPLR    PLR    0    PULSE({vdd} 0 {4n + delta} {edge} {edge} {half - edge - delta} {2*half})
RPLL    PLL    PLATEL 40
RPLR    PLR    PLATER 40
CBPL    PLATEL 0    2.7p
CBPR    PLATER 0    2.7p
XCFL    PUMPL  PLATEL sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=165
XCFR    PUMPR  PLATER sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=165
CWPUL   PUMPL  0    0.5p
CWPUR   PUMPR  0    0.5p

Xshiftl LSA LSB LSL VOUT 0 level_shifter
Xshiftr LSB LSA LSR VOUT 0 level_shifter
Xbooster VDD PUMPL PUMPR 0 booster
Xtransfer PUMPL PUMPR VOUT VOUT VOUT LSL LSR transfer
XOUTCAP VOUT   0    sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=275
BLOAD   VOUT   0    I = {iload} * min(max(V(VOUT), 0), 1)

.ic V(VOUT)={2*vdd - 400*iload - 0.05} V(PUMPL)={2*vdd} V(PUMPR)={vdd}
.probe I(Xtransfer,3) I(Xtransfer,4) I(Xbooster,1)
.save V(CLK) V(VOUT) V(PUMPL) V(PUMPR)
.option method=gear maxord=2
.tran 0.05n 3u 0 0.05n
.control
run
meas tran vout_mean avg V(VOUT) from=2u to=3u
meas tran iin avg xbooster:vdd#branch from=2u to=3u
set wr_singlescale
set wr_vecnames
wrdata pins.txt v(clk) xtransfer:outl#branch xtransfer:outr#branch xbooster:vdd#branch
.endc
