* ------------------------------------------------------------------
* nonoverlap.sp  Two-phase non-overlapping clock generator
* ------------------------------------------------------------------
* Dead time is set mostly by a poly-MIM delay in each feedback path.
* The res_high_po and MIM corners move in opposite directions, so the
* RC product holds within a few per cent while gate delays spread
* about 3 to 1 over process, supply and temperature.

.subckt nonoverlap CLK PH1 PH2 VDD VSS

* ------------------------------------------------------------------
* Clock input
* ------------------------------------------------------------------
* smallest inverter, 200 ohm source
Xinn   clkb0 CLK   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
Xinp   clkb0 CLK   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
* true clock for the PH1 gate
Xtrn   clki  clkb0 VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58  ps=5.58
Xtrp   clki  clkb0 VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=5   l=0.5 ad=1.45  as=1.45  pd=10.58 ps=10.58

* ------------------------------------------------------------------
* PH1 side
* ------------------------------------------------------------------
* NAND of clock and delayed not-PH2
Xg1na  x1    clki  g1s  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3   l=0.5 ad=0.87  as=0.87  pd=6.58  ps=6.58
Xg1nb  g1s   fb2   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3   l=0.5 ad=0.87  as=0.87  pd=6.58  ps=6.58
Xg1pa  x1    clki  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=3   l=0.5 ad=0.87  as=0.87  pd=6.58  ps=6.58
Xg1pb  x1    fb2   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=3   l=0.5 ad=0.87  as=0.87  pd=6.58  ps=6.58

* single output stage into two plate-driver inputs and wire
Xo1n   PH1   x1    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=6   l=0.5 ad=1.74  as=1.74  pd=12.58 ps=12.58
Xo1p   PH1   x1    VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=12  l=0.5 ad=3.48  as=3.48  pd=24.58 ps=24.58

* feedback delay to the PH2 gate
* PMOS charges the RC fast, so the poly sets the delay
Xd1an  r1a   PH1   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xd1ap  r1a   PH1   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 ad=2.32  as=2.32  pd=16.58 ps=16.58
* about 8.5 kohm and 200 fF
XR1    r1a   r1b   VSS  sky130_fd_pr__res_high_po w=0.35 l=8.5
XC1    r1b   VSS        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* minimum load on the RC node
Xd1bn  r1c   r1b   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
Xd1bp  r1c   r1b   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
Xd1cn  fb1   r1c   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
Xd1cp  fb1   r1c   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ------------------------------------------------------------------
* PH2 side, mirror of PH1
* ------------------------------------------------------------------
Xg2na  x2    clkb0 g2s  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3   l=0.5 ad=0.87  as=0.87  pd=6.58  ps=6.58
Xg2nb  g2s   fb1   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3   l=0.5 ad=0.87  as=0.87  pd=6.58  ps=6.58
Xg2pa  x2    clkb0 VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=3   l=0.5 ad=0.87  as=0.87  pd=6.58  ps=6.58
Xg2pb  x2    fb1   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=3   l=0.5 ad=0.87  as=0.87  pd=6.58  ps=6.58

Xo2n   PH2   x2    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=6   l=0.5 ad=1.74  as=1.74  pd=12.58 ps=12.58
Xo2p   PH2   x2    VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=12  l=0.5 ad=3.48  as=3.48  pd=24.58 ps=24.58

Xd2an  r2a   PH2   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
Xd2ap  r2a   PH2   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=8   l=0.5 ad=2.32  as=2.32  pd=16.58 ps=16.58
XR2    r2a   r2b   VSS  sky130_fd_pr__res_high_po w=0.35 l=8.5
XC2    r2b   VSS        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xd2bn  r2c   r2b   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58
Xd2bp  r2c   r2b   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
Xd2cn  fb2   r2c   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
Xd2cp  fb2   r2c   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58

.ends nonoverlap
