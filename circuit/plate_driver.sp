* ------------------------------------------------------------------
* plate_driver.sp  Tapered chains to the flying-capacitor plate
* ------------------------------------------------------------------
* No gate resistor anywhere: the same driver serves Kordo and the
* conventional doubler. The pull-up chain is tuned by predriver sizing
* so that the rising plate leads the falling one by 0.1 ns to 0.4 ns.

.subckt plate_driver PU PD PLATE VDD VSS

* ------------------------------------------------------------------
* Pull-up chain, PU high turns the PMOS on
* ------------------------------------------------------------------
Xan ua PU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.547 l=0.5 ad=1.319 as=1.319 pd=9.674 ps=9.674   $ fast fall of ua, sets the lead
Xap ua PU VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ restores ua in the dead time
Xbn ub ua VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.903 l=0.5 ad=0.5519 as=0.5519 pd=4.386 ps=4.386 $ slow ub fall delays turn-off only
Xbp ub ua VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=14.877 l=0.5 nf=2 ad=2.157 as=4.314 pd=15.46 ps=30.91 $ fast ub rise, tuned for the lead
Xcn gate_p ub VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58       $ pulls 310 um gate low in about 0.5 ns
Xcp gate_p ub VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ quick turn-off before the dead time ends

* 55 ohm or less at ss_cold with VSG = VDD 1.7 V
Xpullup PLATE gate_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=310 l=0.5 nf=31 ad=46.4 as=46.4 pd=329.3 ps=329.3

* ------------------------------------------------------------------
* Pull-down chain, PD high turns the NMOS on
* ------------------------------------------------------------------
Xdn ud PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.596 l=0.5 ad=0.1728 as=0.1728 pd=1.772 ps=1.772 $ deliberately weak, holds the falling plate behind
Xdp ud PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.524 l=0.5 ad=0.152 as=0.152 pd=1.628 ps=1.628   $ minimum load on PH
Xen gate_n ud VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58       $ quick turn-off of the pull-down
Xep gate_n ud VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.54 l=0.5 ad=1.897 as=1.897 pd=13.66 ps=13.66  $ gate_n rise sets the falling plate

* 55 ohm or less at ss_cold with VGS = VDD 1.7 V
Xpulldown PLATE gate_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=70 l=0.5 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32

* ------------------------------------------------------------------
* Wire loads (estimate)
* ------------------------------------------------------------------
Cwp gate_p VSS 20f
Cwn gate_n VSS 10f

.ends plate_driver
