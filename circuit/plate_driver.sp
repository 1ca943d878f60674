* ------------------------------------------------------------------
* plate_driver.sp  Flying-capacitor bottom-plate driver
* ------------------------------------------------------------------
* The pull-up chain has three inverters and the pull-down chain two, so
* the pull-up chain carries an extra PMOS-driven edge. Each chain is
* given one slow NMOS-driven and one slow PMOS-driven turn-on edge, so
* that the rising-plate lead holds when N and P move apart over process,
* supply and temperature. The weak device of each predriver sits only
* in the turn-on path, and turn-off is driven hard.
* No gate resistor is used here, since this driver also serves the
* conventional netlist.

.subckt plate_driver PU PD PLATE UP UPB VDD VSS

* ------------------------------------------------------------------
* Pull-up chain
* ------------------------------------------------------------------
* strong N pulls ua down fast, weak P for turn-off
Xan    ua      PU      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=9.1  l=0.5       ad=2.639 as=2.639 pd=18.78  ps=18.78
Xap    ua      PU      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2.4  l=0.5       ad=0.696 as=0.696 pd=5.38   ps=5.38
* slow P edge into a 26 um load, balances the P ramp of the pull-down chain
Xbn    ub      ua      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3.2  l=0.5       ad=0.928 as=0.928 pd=6.98   ps=6.98
Xbp    ub      ua      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=5    l=0.5       ad=1.45  as=1.45  pd=10.58  ps=10.58
* N sets the gate_p fall and so the plate rise, P turns the pull-up off
Xcn    gate_p  ub      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=12   l=0.5 nf=2  ad=1.74  as=3.48  pd=12.58  ps=25.16
Xcp    gate_p  ub      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=14   l=0.5 nf=2  ad=2.03  as=4.06  pd=14.58  ps=29.16
* 55 ohm at ss_cold, 1.7 V, VSG = VDD
Xpullup PLATE  gate_p  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=310  l=0.5 nf=31 ad=46.4  as=46.4  pd=329.28 ps=329.28

* ------------------------------------------------------------------
* Pull-down chain
* ------------------------------------------------------------------
* slow N edge into a 17 um load, balances the N ramp of the pull-up chain
Xdn    ud      PD      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2.5  l=0.5       ad=0.725 as=0.725 pd=5.58   ps=5.58
Xdp    ud      PD      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5       ad=0.122 as=0.122 pd=1.42   ps=1.42
* P sets the gate_n rise and so the plate fall, N turns the pull-down off
Xen    gate_n  ud      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=9.7  l=0.5       ad=2.813 as=2.813 pd=19.98  ps=19.98
Xep    gate_n  ud      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=7    l=0.5       ad=2.03  as=2.03  pd=14.58  ps=14.58
* 55 ohm at ss_cold, 1.7 V, VGS = VDD
Xpulldown PLATE gate_n VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=70   l=0.5 nf=7  ad=11.6  as=11.6  pd=82.32  ps=82.32

* ------------------------------------------------------------------
* Plate-up latch
* ------------------------------------------------------------------
* UP is set once PU is high and the plate has risen past the sense
* threshold, and cleared as soon as PU falls, so the plate's own droop
* under load never clears it in mid-phase.
* sense inverter skewed high: long weak NMOS against a wide PMOS
Xsn    senseb  PLATE   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1         ad=0.29  as=0.29  pd=2.58   ps=2.58
Xsp    senseb  PLATE   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5       ad=1.16  as=1.16  pd=8.58   ps=8.58
Xhn    plate_hi senseb VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5       ad=0.29  as=0.29  pd=2.58   ps=2.58
Xhp    plate_hi senseb VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5       ad=0.58  as=0.58  pd=4.58   ps=4.58
* set_b = not (PU and (plate_hi or UP))
Xln1   set_b   PU      lat  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3    l=0.5       ad=0.87  as=0.87  pd=6.58   ps=6.58
Xln2   lat     plate_hi VSS VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3    l=0.5       ad=0.87  as=0.87  pd=6.58   ps=6.58
Xln3   lat     UP      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3    l=0.5       ad=0.87  as=0.87  pd=6.58   ps=6.58
Xlp1   set_b   PU      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5       ad=1.16  as=1.16  pd=8.58   ps=8.58
Xlp2   latp    plate_hi VDD VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5       ad=1.16  as=1.16  pd=8.58   ps=8.58
Xlp3   set_b   UP      latp VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5       ad=1.16  as=1.16  pd=8.58   ps=8.58
* outputs into one level shifter input each, 30 um NMOS gates
Xun    UP      set_b   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5       ad=1.16  as=1.16  pd=8.58   ps=8.58
Xup    UP      set_b   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=8    l=0.5       ad=2.32  as=2.32  pd=16.58  ps=16.58
Xqn    UPB     UP      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5       ad=1.16  as=1.16  pd=8.58   ps=8.58
Xqp    UPB     UP      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=8    l=0.5       ad=2.32  as=2.32  pd=16.58  ps=16.58

* ------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------
Cwire_p gate_p VSS 20f
Cwire_n gate_n VSS 10f

.ends plate_driver
