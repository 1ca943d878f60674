* ------------------------------------------------------------------
* transfer.sp  Transfer pair with slowed turn-on
* ------------------------------------------------------------------

.subckt transfer PUMPL PUMPR OUTL OUTR VOUT LSL LSR

* Transfer pair
XM4L  PUMPL GL OUTL VOUT   sky130_fd_pr__pfet_g5v0d10v5  l=0.5 w=592 nf=16
+     ad=85.84 as=96.57 pd=596.64 ps=671.22   $ 55 ohm at ss_cold with VSG 1.4 V, no wider for reverse charge
XM4R  PUMPR GR OUTR VOUT   sky130_fd_pr__pfet_g5v0d10v5  l=0.5 w=592 nf=16
+     ad=85.84 as=96.57 pd=596.64 ps=671.22   $ mirror of XM4L

* Gate resistors
* Each resistor is two equal segments so that the layout can interleave
* them ABBA with the other side's, common-centroid. The bodies sit over
* the VOUT n-well, so their substrate terminal is VOUT.
XRGL1 GL     GL_MID VOUT   sky130_fd_pr__res_high_po     w=1.41 l=14   $ 7.0 kohm in all, tau_on near 5.5 ns at tt
XRGL2 GL_MID PUMPR  VOUT   sky130_fd_pr__res_high_po     w=1.41 l=14
XRGR1 GR     GR_MID VOUT   sky130_fd_pr__res_high_po     w=1.41 l=14
XRGR2 GR_MID PUMPL  VOUT   sky130_fd_pr__res_high_po     w=1.41 l=14

* Turn-off switches
* Kept at 40 um rather than the 420 um that MA on-resistance x C_G of
* 0.1 ns asks for: the larger device's gate charge, kicked into both pump
* nodes at each level shifter edge, raised the supply bounce above the
* conventional doubler's.
XMAL  GL LSL PUMPR VOUT    sky130_fd_pr__pfet_g5v0d10v5  l=0.5 w=40
+     ad=11.6 as=11.6 pd=80.58 ps=80.58        $ small, since its gate charge kicks the pump nodes at every shifter edge
XMAR  GR LSR PUMPL VOUT    sky130_fd_pr__pfet_g5v0d10v5  l=0.5 w=40
+     ad=11.6 as=11.6 pd=80.58 ps=80.58        $ mirror of XMAL

.ends transfer
