* ------------------------------------------------------------------
* plate_driver.sp  Segmented flying-capacitor plate driver
* ------------------------------------------------------------------

.subckt plate_driver PU PD PLATE UP UPB VDD VSS

* ------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------
Xpbn     pub      PU       VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58
Xpbp     pub      PU       VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xpfn     puf      pub      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xpfp     puf      pub      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=8     l=0.5         ad=2.32   as=2.32   pd=16.58   ps=16.58
Xdbn     pdb      PD       VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58
Xdbp     pdb      PD       VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xdfn     pdf      pdb      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xdfp     pdf      pdb      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=8     l=0.5         ad=2.32   as=2.32   pd=16.58   ps=16.58

* ------------------------------------------------------------------
* Pull-up delay line
* ------------------------------------------------------------------
Xua2n    ua2      puf      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58
Xua2p    ua2      puf      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
XuR2    ua2      ur2      VSS  sky130_fd_pr__res_high_po w=0.35 l=6.5
XuC2    ur2      VSS       sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xum2n    um2      ur2      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xum2p    um2      ur2      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58
Xut2n    u2       um2      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xut2p    u2       um2      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58
Xua3n    ua3      um2      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58
Xua3p    ua3      um2      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
XuR3    ua3      ur3      VSS  sky130_fd_pr__res_high_po w=0.35 l=6.5
XuC3    ur3      VSS       sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xum3n    um3      ur3      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xum3p    um3      ur3      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58
Xut3n    u3       um3      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xut3p    u3       um3      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58
Xua4n    ua4      um3      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58
Xua4p    ua4      um3      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
XuR4    ua4      ur4      VSS  sky130_fd_pr__res_high_po w=0.35 l=6.5
XuC4    ur4      VSS       sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xum4n    um4      ur4      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xum4p    um4      ur4      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58
Xut4n    u4       um4      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xut4p    u4       um4      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58

* ------------------------------------------------------------------
* Pull-down delay line
* ------------------------------------------------------------------
Xda2n    da2      pdf      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58
Xda2p    da2      pdf      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
XdR2    da2      dr2      VSS  sky130_fd_pr__res_high_po w=0.35 l=6.5
XdC2    dr2      VSS       sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xdm2n    dm2      dr2      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xdm2p    dm2      dr2      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58
Xdt2n    d2       dm2      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xdt2p    d2       dm2      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58
Xda3n    da3      dm2      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58
Xda3p    da3      dm2      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
XdR3    da3      dr3      VSS  sky130_fd_pr__res_high_po w=0.35 l=6.5
XdC3    dr3      VSS       sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xdm3n    dm3      dr3      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xdm3p    dm3      dr3      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58
Xdt3n    d3       dm3      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xdt3p    d3       dm3      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58
Xda4n    da4      dm3      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58
Xda4p    da4      dm3      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
XdR4    da4      dr4      VSS  sky130_fd_pr__res_high_po w=0.35 l=6.5
XdC4    dr4      VSS       sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xdm4n    dm4      dr4      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xdm4p    dm4      dr4      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58
Xdt4n    d4       dm4      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xdt4p    d4       dm4      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58

* ------------------------------------------------------------------
* Pull-up segments
* ------------------------------------------------------------------
Xgp1n    gp1      puf      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xgp1p    gp1      puf      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=6     l=0.5         ad=1.74   as=1.74   pd=12.58   ps=12.58
Xgp2na   gp2      puf      gp2s VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xgp2nb   gp2s     um2      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xgp2pa   gp2      puf      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xgp2pb   gp2      um2      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xgp3na   gp3      puf      gp3s VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xgp3nb   gp3s     um3      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xgp3pa   gp3      puf      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=6     l=0.5         ad=1.74   as=1.74   pd=12.58   ps=12.58
Xgp3pb   gp3      um3      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xgp4na   gp4      puf      gp4s VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5         ad=2.9    as=2.9    pd=20.58   ps=20.58
Xgp4nb   gp4s     um4      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5         ad=2.9    as=2.9    pd=20.58   ps=20.58
Xgp4pa   gp4      puf      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=12    l=0.5         ad=3.48   as=3.48   pd=24.58   ps=24.58
Xgp4pb   gp4      um4      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xup1     PLATE    gp1      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=6     l=0.5         ad=1.74   as=1.74   pd=12.58   ps=12.58
Xup2     PLATE    gp2      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=14    l=0.5         ad=4.06   as=4.06   pd=28.58   ps=28.58
Xup3     PLATE    gp3      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=40    l=0.5  nf=4   ad=5.8    as=8.7    pd=41.16   ps=61.74
Xup4     PLATE    gp4      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=250   l=0.5  nf=25  ad=37.7   as=37.7   pd=267.54  ps=267.54

* ------------------------------------------------------------------
* Pull-down segments
* ------------------------------------------------------------------
Xgn1n    gn1      pdb      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=6     l=0.5         ad=1.74   as=1.74   pd=12.58   ps=12.58
Xgn1p    gn1      pdb      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=6     l=0.5         ad=1.74   as=1.74   pd=12.58   ps=12.58
Xgn2na   gn2      pdb      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xgn2nb   gn2      d2       VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xgn2pa   gn2s     pdb      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=6     l=0.5         ad=1.74   as=1.74   pd=12.58   ps=12.58
Xgn2pb   gn2      d2       gn2s VDD  sky130_fd_pr__pfet_g5v0d10v5 w=6     l=0.5         ad=1.74   as=1.74   pd=12.58   ps=12.58
Xgn3na   gn3      pdb      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xgn3nb   gn3      d3       VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xgn3pa   gn3s     pdb      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=8     l=0.5         ad=2.32   as=2.32   pd=16.58   ps=16.58
Xgn3pb   gn3      d3       gn3s VDD  sky130_fd_pr__pfet_g5v0d10v5 w=8     l=0.5         ad=2.32   as=2.32   pd=16.58   ps=16.58
Xgn4na   gn4      pdb      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=6     l=0.5         ad=1.74   as=1.74   pd=12.58   ps=12.58
Xgn4nb   gn4      d4       VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xgn4pa   gn4s     pdb      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=16    l=0.5         ad=4.64   as=4.64   pd=32.58   ps=32.58
Xgn4pb   gn4      d4       gn4s VDD  sky130_fd_pr__pfet_g5v0d10v5 w=16    l=0.5         ad=4.64   as=4.64   pd=32.58   ps=32.58
Xdn1     PLATE    gn1      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5         ad=2.32   as=2.32   pd=16.58   ps=16.58
Xdn2     PLATE    gn2      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=8     l=0.5         ad=2.32   as=2.32   pd=16.58   ps=16.58
Xdn3     PLATE    gn3      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=14    l=0.5  nf=2   ad=2.03   as=4.06   pd=14.58   ps=29.16
Xdn4     PLATE    gn4      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=40    l=0.5  nf=4   ad=5.8    as=8.7    pd=41.16   ps=61.74

* ------------------------------------------------------------------
* Plate-up latch
* ------------------------------------------------------------------
Xsn      senseb   PLATE    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=1           ad=0.29   as=0.29   pd=2.58    ps=2.58
Xsp      senseb   PLATE    VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xhn      plate_hi senseb   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1     l=0.5         ad=0.29   as=0.29   pd=2.58    ps=2.58
Xhp      plate_hi senseb   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5         ad=0.58   as=0.58   pd=4.58    ps=4.58
Xln1     UPB      PU       lat  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3     l=0.5         ad=0.87   as=0.87   pd=6.58    ps=6.58
Xln2     lat      plate_hi VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3     l=0.5         ad=0.87   as=0.87   pd=6.58    ps=6.58
Xln3     lat      UP       VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3     l=0.5         ad=0.87   as=0.87   pd=6.58    ps=6.58
Xlp1     UPB      PU       VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=10    l=0.5         ad=2.9    as=2.9    pd=20.58   ps=20.58
Xlp2     latp     plate_hi VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xlp3     UPB      UP       latp VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4     l=0.5         ad=1.16   as=1.16   pd=8.58    ps=8.58
Xqn      UP       UPB      VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=6     l=0.5         ad=1.74   as=1.74   pd=12.58   ps=12.58
Xqp      UP       UPB      VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=12    l=0.5         ad=3.48   as=3.48   pd=24.58   ps=24.58

.ends plate_driver
