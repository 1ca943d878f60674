* ------------------------------------------------------------------
* plate_driver.sp  Segmented flying-capacitor plate driver
* ------------------------------------------------------------------

.subckt plate_driver PU PD PLATE UP UPB VDD VSS

* ------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------
Xpbn     pub      PU       VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58  $ light load on the phase line
Xpbp     pub      PU       VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xpfn     puf      pub      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5         ad=2.32   as=2.32   pd=16.58   ps=16.58  $ four segment gates and the delay line, every pull-up off before the first pull-down
Xpfp     puf_slow pub      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=8     l=0.5         ad=2.32   as=2.32   pd=16.58   ps=16.58
XpfR     puf_slow puf      VSS  sky130_fd_pr__res_high_po_0p35 l=1  $ slows the pull-up start, so the lead holds at fs
Xdbn     pdb      PD       VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5         ad=2.32   as=2.32   pd=16.58   ps=16.58  $ four segment gates, the falling plate starts early
Xdbp     pdb      PD       VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=16    l=0.5         ad=4.64   as=4.64   pd=32.58   ps=32.58
Xdfn     pdf      pdb      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58  $ delay line only
Xdfp     pdf      pdb      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=8     l=0.5         ad=2.32   as=2.32   pd=16.58   ps=16.58

* ------------------------------------------------------------------
* Pull-up delay line
* ------------------------------------------------------------------
XuR2    puf      ur2      VSS  sky130_fd_pr__res_high_po_0p35 l=8  $ about 1.7 ns a step drawn, tt and 2.5 V
XuC2    ur2      VSS       sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5  $ under the pull-down's 7 um, so the last pull-up segment is on by 9.3 ns at ss and 85 C
Xum2n    um2      ur2      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58  $ one gate a stage, so the RC sets the step
Xum2p    um2      ur2      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xut2n    ut2      um2      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xut2p    ut2      um2      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58

XuR3    um2      ur3      VSS  sky130_fd_pr__res_high_po_0p35 l=8
XuC3    ur3      VSS       sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xum3n    um3      ur3      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58
Xum3p    um3      ur3      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58

XuR4    um3      ur4      VSS  sky130_fd_pr__res_high_po_0p35 l=8
XuC4    ur4      VSS       sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xum4n    um4      ur4      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58
Xum4p    um4      ur4      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xut4n    ut4      um4      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xut4p    ut4      um4      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58

* ------------------------------------------------------------------
* Pull-down delay line
* ------------------------------------------------------------------
XdR2    pdf      dr2      VSS  sky130_fd_pr__res_high_po_0p35 l=8  $ about 1.8 ns a step drawn, tt and 2.5 V
XdC2    dr2      VSS       sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xdm2n    dm2      dr2      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58
Xdm2p    dm2      dr2      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58

XdR3    dm2      dr3      VSS  sky130_fd_pr__res_high_po_0p35 l=8
XdC3    dr3      VSS       sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xdm3n    dm3      dr3      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58
Xdm3p    dm3      dr3      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xdt3n    dt3      dm3      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xdt3p    dt3      dm3      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58

XdR4    dm3      dr4      VSS  sky130_fd_pr__res_high_po_0p35 l=8
XdC4    dr4      VSS       sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xdm4n    dm4      dr4      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58
Xdm4p    dm4      dr4      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58

* ------------------------------------------------------------------
* Pull-up segments
* ------------------------------------------------------------------
* Each NAND turns its segment on once the delay line reaches it, and
* its PMOS on puf turns every segment off together when PU falls.
* No gate resistor is used, since the conventional netlist shares
* this driver.
Xgp1n    gp1      puf      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58  $ first segment on one gate after PU
Xgp1p    gp1      puf      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=6     l=0.5         ad=1.74   as=1.74   pd=12.58   ps=12.58  $ every segment turns off hard
Xgp2na   gp2      puf      gp2s VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xgp2nb   gp2s     ut2      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xgp2pa   gp2      puf      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xgp2pb   gp2      ut2      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xgp3na   gp3      puf      gp3s VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xgp3nb   gp3s     um3      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xgp3pa   gp3      puf      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=6     l=0.5         ad=1.74   as=1.74   pd=12.58   ps=12.58
Xgp3pb   gp3      um3      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xgp4na   gp4      puf      gp4s VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5         ad=2.9    as=2.9    pd=20.58   ps=20.58  $ 246 um of segment gate within the step
Xgp4nb   gp4s     ut4      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5         ad=2.9    as=2.9    pd=20.58   ps=20.58
Xgp4pa   gp4      puf      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=24    l=0.5         ad=6.96   as=6.96   pd=48.58   ps=48.58  $ turn-off of the largest segment, about 0.5 ns ahead of the first pull-down at 2.5 V
Xgp4pb   gp4      ut4      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xup1     PLATE    gp1      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=8     l=0.5         ad=2.32   as=2.32   pd=16.58   ps=16.58  $ first step, a few mA in saturation
Xup2     PLATE    gp2      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=16    l=0.5  nf=2   ad=2.32   as=4.64   pd=16.58   ps=33.16  $ second step
Xup3     PLATE    gp3      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40    l=0.5  nf=4   ad=5.8    as=8.7    pd=41.16   ps=61.74  $ third step, most of the ramp current
Xup4     PLATE    gp4      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=246   l=0.5  nf=24  ad=35.67  as=38.642 pd=252.96  ps=274.04  $ whole device 55 ohm at ss_cold, VSG 1.7 V

* ------------------------------------------------------------------
* Pull-down segments
* ------------------------------------------------------------------
* NOR of pdb and the inverted tap, the mirror of the pull-up side
Xgn1n    gn1      pdb      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5         ad=2.32   as=2.32   pd=16.58   ps=16.58  $ every segment turns off hard
Xgn1p    gn1      pdb      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10    l=0.5         ad=2.9    as=2.9    pd=20.58   ps=20.58  $ first segment on one gate after PD
Xgn2na   gn2      pdb      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xgn2nb   gn2      dm2      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xgn2pa   gn2s     pdb      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=6     l=0.5         ad=1.74   as=1.74   pd=12.58   ps=12.58
Xgn2pb   gn2      dm2      gn2s VDD  sky130_fd_pr__pfet_g5v0d10v5 w=6     l=0.5         ad=1.74   as=1.74   pd=12.58   ps=12.58
Xgn3na   gn3      pdb      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xgn3nb   gn3      dt3      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xgn3pa   gn3s     pdb      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=8     l=0.5         ad=2.32   as=2.32   pd=16.58   ps=16.58
Xgn3pb   gn3      dt3      gn3s VDD  sky130_fd_pr__pfet_g5v0d10v5 w=8     l=0.5         ad=2.32   as=2.32   pd=16.58   ps=16.58
Xgn4na   gn4      pdb      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=6     l=0.5         ad=1.74   as=1.74   pd=12.58   ps=12.58
Xgn4nb   gn4      dm4      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xgn4pa   gn4s     pdb      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=16    l=0.5         ad=4.64   as=4.64   pd=32.58   ps=32.58  $ 38 um of segment gate within the step
Xgn4pb   gn4      dm4      gn4s VDD  sky130_fd_pr__pfet_g5v0d10v5 w=16    l=0.5         ad=4.64   as=4.64   pd=32.58   ps=32.58
Xdn1     PLATE    gn1      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=16    l=0.5         ad=4.64   as=4.64   pd=32.58   ps=32.58  $ first step, moves the falling pump node at once and releases the rising plate early
Xdn2     PLATE    gn2      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5         ad=2.32   as=2.32   pd=16.58   ps=16.58  $ second step
Xdn3     PLATE    gn3      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=12    l=0.5  nf=2   ad=1.74   as=3.48   pd=12.58   ps=25.16  $ third step
Xdn4     PLATE    gn4      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=38    l=0.5  nf=4   ad=5.51   as=8.265  pd=39.16   ps=58.74  $ whole device 55 ohm at ss_cold, VGS 1.7 V

* ------------------------------------------------------------------
* Plate-up latch
* ------------------------------------------------------------------
* UP is set once PU is high and the plate has passed the sense
* threshold, and cleared as soon as PU falls, so the plate's own droop
* under load never clears it in mid-phase.
Xsn      senseb   PLATE    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=1           ad=0.29   as=0.29   pd=2.58    ps=2.58  $ long weak NMOS against a wide PMOS,
Xsp      senseb   PLATE    VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58  $ so UP is set late in the rise
Xhn      plate_hi senseb   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xhp      plate_hi senseb   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58
Xln1     setb     PU       lat  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3     l=0.5         ad=0.87   as=0.87   pd=6.58    ps=6.58
Xln2     lat      plate_hi VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3     l=0.5         ad=0.87   as=0.87   pd=6.58    ps=6.58
Xln3     lat      UP       VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3     l=0.5         ad=0.87   as=0.87   pd=6.58    ps=6.58
Xlp1     setb     PU       VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10    l=0.5         ad=2.9    as=2.9    pd=20.58   ps=20.58
Xlp2     latp     plate_hi VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xlp3     setb     UP       latp VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xqn      UP       setb     VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=6     l=0.5         ad=1.74   as=1.74   pd=12.58   ps=12.58  $ level-shifter input and wire
Xqp      UP       setb     VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=12    l=0.5         ad=3.48   as=3.48   pd=24.58   ps=24.58

* UPB rises straight from PU, so the break starts one gate after the
* phase falls. It falls only after UP has risen, so that the level
* shifter never sees both inputs low with one node floating.
Xbna     UPB      PU       upbs VSS  sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5         ad=2.32   as=2.32   pd=16.58   ps=16.58
Xbnb     upbs     UP       VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5         ad=2.32   as=2.32   pd=16.58   ps=16.58
Xbpa     UPB      PU       VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=8     l=0.5         ad=2.32   as=2.32   pd=16.58   ps=16.58  $ level-shifter input within 0.3 ns of PU falling
Xbpb     UPB      UP       VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58

.ends plate_driver
