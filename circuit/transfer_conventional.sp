* ------------------------------------------------------------------
* transfer_conventional.sp  Plain transfer pair for comparison
* ------------------------------------------------------------------

* LSL and LSR are left open, so that both netlists share one port list.
.subckt transfer_conventional PUMPL PUMPR OUTL OUTR VOUT LSL LSR VDD VSS

* Transfer pair
XM4L  PUMPL PUMPR OUTL VOUT  sky130_fd_pr__pfet_g5v0d10v5  l=0.5 w=592 nf=16
+     ad=85.84 as=96.57 pd=596.64 ps=671.22   $ same device as in the transfer stage
XM4R  PUMPR PUMPL OUTR VOUT  sky130_fd_pr__pfet_g5v0d10v5  l=0.5 w=592 nf=16
+     ad=85.84 as=96.57 pd=596.64 ps=671.22   $ mirror of XM4L

.ends transfer_conventional
