* ------------------------------------------------------------------
* transfer.sp  Transfer pair with slowed turn-on
* ------------------------------------------------------------------

.subckt transfer PUMPL PUMPR OUTL OUTR VOUT LSL LSR VDD VSS

* Transfer pair
XM4L  PUMPL GL OUTL VOUT   sky130_fd_pr__pfet_g5v0d10v5  l=0.5 w=592 nf=16
+     ad=85.84 as=96.57 pd=596.64 ps=671.22   $ 55 ohm at ss_cold with VSG 1.4 V, no wider for its gate charge
XM4R  PUMPR GR OUTR VOUT   sky130_fd_pr__pfet_g5v0d10v5  l=0.5 w=592 nf=16
+     ad=85.84 as=96.57 pd=596.64 ps=671.22   $ mirror of XM4L

* Gate resistors
* Two equal segments a side, interleaved ABBA with the other side's in
* the layout. The bodies sit over the VOUT n-well, so their substrate
* terminal is VOUT.
XRGL1 GL     GL_MID VOUT   sky130_fd_pr__res_high_po_1p41  l=14   $ 7.0 kohm in all, tau_on near 5.5 ns at tt
XRGL2 GL_MID PUMPR  VOUT   sky130_fd_pr__res_high_po_1p41  l=14
XRGR1 GR     GR_MID VOUT   sky130_fd_pr__res_high_po_1p41  l=14
XRGR2 GR_MID PUMPL  VOUT   sky130_fd_pr__res_high_po_1p41  l=14

* Turn-off switches
* Each ties its transfer gate to VOUT, not to the far end of the
* resistor, so the outgoing device turns off while both plates still
* sit still.
XMAL  GL LSL VOUT VOUT     sky130_fd_pr__pfet_g5v0d10v5  l=0.5 w=100 nf=4
+     ad=14.5 as=21.75 pd=101.16 ps=151.74    $ r_on x C_G(M4) near 0.1 ns at ss_cold, VSG = VOUT
XMAR  GR LSR VOUT VOUT     sky130_fd_pr__pfet_g5v0d10v5  l=0.5 w=100 nf=4
+     ad=14.5 as=21.75 pd=101.16 ps=151.74    $ mirror of XMAL

.ends transfer
