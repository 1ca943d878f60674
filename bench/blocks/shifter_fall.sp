* ------------------------------------------------------------------
* shifter_fall.sp  Level shifter output fall into a turn-off PMOS gate
* ------------------------------------------------------------------
.include ../../circuit/level_shifter.sp

.param vout = {2*vdd}

* ------------------------------------------------------------------
* Input drivers
* ------------------------------------------------------------------
.subckt driver IN OUT VDD VSS
XMP OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends driver

Vdd      vdd    0  {vdd}
Vvout    vout   0  {vout}
Vclock   clock  0  pulse(0 {vdd} 5n 1n 1n 99n 200n)
Xdrive_in   clock  in   vdd  0  driver
Xdrive_inb  in     inb  vdd  0  driver

* ------------------------------------------------------------------
* Shifter and load
* ------------------------------------------------------------------
* The load is the gate of a 100 um by 0.5 um turn-off PMOS, as XMAL is,
* with its source, drain and well at VOUT, plus 20 fF of wire.
Xshifter  in inb out vout 0 level_shifter
XMload    vout out vout vout sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=100
+         ad=29 as=29 pd=200.58 ps=200.58
Cwire     out 0 20f

* IN falls at the clock's second rise, after a full cycle from the
* operating point.
.meas tran t_in_fall   when v(in)='vdd/2' fall=2
.meas tran t_out_fall  when v(out)='0.1*vout' fall=2
.meas tran delay_fall  param='(t_out_fall - t_in_fall)*1e9'

.save v(in) v(out)
.tran 10p 260n
