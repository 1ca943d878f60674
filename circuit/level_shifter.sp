* ------------------------------------------------------------------
* level_shifter.sp  Cross-coupled level shifter to VOUT
* ------------------------------------------------------------------

.subckt level_shifter IN INB OUT VOUT VSS

* Pull-downs
XMN1  QB IN  VSS VSS       sky130_fd_pr__nfet_g5v0d10v5  l=0.5 w=30 nf=2
+     ad=4.35 as=8.7 pd=30.58 ps=61.16        $ overpowers XMP1 at VGS 1.7 V against VSG 3.4 V, ss_cold
XMN2  Q  INB VSS VSS       sky130_fd_pr__nfet_g5v0d10v5  l=0.5 w=30 nf=2
+     ad=4.35 as=8.7 pd=30.58 ps=61.16        $ mirror of XMN1

* Cross-coupled loads
XMP1  QB Q  VOUT VOUT      sky130_fd_pr__pfet_g5v0d10v5  l=0.5 w=10
+     ad=2.9 as=2.9 pd=20.58 ps=20.58         $ lifts QB within 0.3 ns of Q falling, ss_cold
XMP2  Q  QB VOUT VOUT      sky130_fd_pr__pfet_g5v0d10v5  l=0.5 w=10
+     ad=2.9 as=2.9 pd=20.58 ps=20.58         $ mirror of XMP1

* Output buffer
XMPO  OUT QB VOUT VOUT     sky130_fd_pr__pfet_g5v0d10v5  l=0.5 w=12
+     ad=3.48 as=3.48 pd=24.58 ps=24.58       $ 40 um turn-off PMOS gate to 90 % of VOUT well within 1.5 ns
XMNO  OUT QB VSS VSS       sky130_fd_pr__nfet_g5v0d10v5  l=0.5 w=6
+     ad=1.74 as=1.74 pd=12.58 ps=12.58       $ 40 um turn-off PMOS gate to 10 % of VOUT well within 1.5 ns

.ends level_shifter
