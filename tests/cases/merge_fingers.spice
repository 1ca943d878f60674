* fingers, a known answer for scripts/merge_fingers.tcl
.subckt fingers A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=10 l=0.5
X1 B G A VSS sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=8 as=5 ps=12 w=10 l=0.5
X2 A G B VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=5 l=0.5
X3 A B G VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=10 l=0.5
X4 A G B VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=10
+ l=0.5
X5 A G VSS sky130_fd_pr__res_high_po_0p35 l=8
C0 A VSS 1e-15
.ends
