* ------------------------------------------------------------------
* nonoverlap.sp  Two-phase non-overlapping clock generator
* ------------------------------------------------------------------

.subckt nonoverlap CLK EN PH1 PH2 VDD VSS

* ------------------------------------------------------------------
* Clock gate
* ------------------------------------------------------------------
* EN is taken on the falling CLK edge and ANDed with CLK, so the gated
* clock starts and ends only while CLK is low and every phase is whole.
* Only these minimum devices see CLK, so a clock left running in
* standby toggles a few femtofarads.
Xckn   ckb    CLK    VSS  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42   ps=1.42  $ minimum clocked devices
Xckp   ckb    CLK    VDD  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42   ps=1.42
Xcdn   ckd    ckb    VSS  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42   ps=1.42
Xcdp   ckd    ckb    VDD  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42   ps=1.42

* master, open while CLK is high
Xmtn   EN     ckd    mst  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42   ps=1.42
Xmtp   EN     ckb    mst  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42   ps=1.42
Xmin   mstb   mst    VSS  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42   ps=1.42
Xmip   mstb   mst    VDD  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42   ps=1.42
Xmfn   mstf   mstb   VSS  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42   ps=1.42  $ weak keeper
Xmfp   mstf   mstb   VDD  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42   ps=1.42
Xmkn   mstf   ckb    mst  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42   ps=1.42
Xmkp   mstf   ckd    mst  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42   ps=1.42

* slave, open while CLK is low
Xstn   mstb   ckb    slv  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42   ps=1.42
Xstp   mstb   ckd    slv  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42   ps=1.42
Xsin   enq    slv    VSS  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42   ps=1.42
Xsip   enq    slv    VDD  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42   ps=1.42
Xsfn   slvf   enq    VSS  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42   ps=1.42  $ weak keeper
Xsfp   slvf   enq    VDD  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42   ps=1.42
Xskn   slvf   ckd    slv  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42   ps=1.42
Xskp   slvf   ckb    slv  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42   ps=1.42

* AND of CLK and the flop, as a pass gate with a hold-down, so that the
* gated clock lags CLK by an RC of tens of picoseconds, not two gates
Xqbn   enqb   enq    VSS  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42   ps=1.42
Xqbp   enqb   enq    VDD  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42   ps=1.42
Xagn   CLK    enq    gclk VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58   ps=4.58  $ about 1 kohm into the 6 um input inverter
Xagp   CLK    enqb   gclk VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58   ps=8.58
Xahn   gclk   enqb   VSS  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42   ps=1.42  $ holds the gated clock low in standby

* ------------------------------------------------------------------
* Clock input
* ------------------------------------------------------------------
Xinn   clkb   gclk   VSS  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58   ps=4.58
Xinp   clkb   gclk   VDD  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58   ps=8.58
Xtrn   clki   clkb   VSS  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2.5  l=0.5 ad=0.725 as=0.725 pd=5.58   ps=5.58
Xtrp   clki   clkb   VDD  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=5    l=0.5 ad=1.45  as=1.45  pd=10.58  ps=10.58

* ------------------------------------------------------------------
* PH1 side
* ------------------------------------------------------------------
* NAND of the clock and the delayed complement of PH2
Xg1na  x1     clki   g1s  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58   ps=8.58
Xg1nb  g1s    fb2    VSS  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58   ps=8.58
Xg1pa  x1     clki   VDD  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58   ps=8.58
Xg1pb  x1     fb2    VDD  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58   ps=8.58

* output stage
Xo1n   PH1    x1     VSS  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8    l=0.5 ad=2.32  as=2.32  pd=16.58  ps=16.58  $ PU of one plate driver, PD of the other, 30 fF of wire
Xo1p   PH1    x1     VDD  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=16   l=0.5 ad=4.64  as=4.64  pd=32.58  ps=32.58

* Dead-time delay to the PH2 gate. The phase output drives the poly
* directly, so the RC rather than gate delays sets most of t_d.
XR1    PH1    r1     VSS  sky130_fd_pr__res_high_po_0p35 l=2.5  $ t_d near 2.4 ns at ss_cold drawn
XC1    r1     VSS        sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xs1n   fb1    r1     VSS  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58   ps=4.58  $ one gate between the RC node and the NAND
Xs1p   fb1    r1     VDD  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58   ps=8.58

* ------------------------------------------------------------------
* PH2 side, mirror of PH1
* ------------------------------------------------------------------
Xg2na  x2     clkb   g2s  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58   ps=8.58
Xg2nb  g2s    fb1    VSS  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58   ps=8.58
Xg2pa  x2     clkb   VDD  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58   ps=8.58
Xg2pb  x2     fb1    VDD  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58   ps=8.58

Xo2n   PH2    x2     VSS  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8    l=0.5 ad=2.32  as=2.32  pd=16.58  ps=16.58
Xo2p   PH2    x2     VDD  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=16   l=0.5 ad=4.64  as=4.64  pd=32.58  ps=32.58

XR2    PH2    r2     VSS  sky130_fd_pr__res_high_po_0p35 l=2.5
XC2    r2     VSS        sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xs2n   fb2    r2     VSS  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58   ps=4.58
Xs2p   fb2    r2     VDD  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58   ps=8.58

.ends nonoverlap
