* ------------------------------------------------------------------
* booster.sp  Cross-coupled NMOS booster pair
* ------------------------------------------------------------------

.subckt booster VDD PUMPL PUMPR VSS

* Recharge switches
XM1L  PUMPL PUMPR VDD VSS  sky130_fd_pr__nfet_g5v0d10v5  l=0.5 w=350 nf=10
+     ad=50.75 as=60.9 pd=352.9 ps=423.48     $ 54 ohm at ss_cold with VGS 1.4 V, VSB 1.7 V
XM1R  PUMPR PUMPL VDD VSS  sky130_fd_pr__nfet_g5v0d10v5  l=0.5 w=350 nf=10
+     ad=50.75 as=60.9 pd=352.9 ps=423.48     $ mirror of XM1L

.ends booster
