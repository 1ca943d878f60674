* ------------------------------------------------------------------
* booster.sp  Cross-coupled NMOS booster pair
* ------------------------------------------------------------------

.subckt booster VDD PUMPL PUMPR VSS

* Recharge switches
XM1L  PUMPL PUMPR VDD VSS  sky130_fd_pr__nfet_g5v0d10v5  l=0.5 w=420 nf=12
+     ad=60.9 as=71.05 pd=423.48 ps=494.06    $ 54 ohm at fs, 27 C with VGS 1.4 V, VSB 1.7 V, where the NMOS is weakest
XM1R  PUMPR PUMPL VDD VSS  sky130_fd_pr__nfet_g5v0d10v5  l=0.5 w=420 nf=12
+     ad=60.9 as=71.05 pd=423.48 ps=494.06    $ mirror of XM1L

.ends booster
