* ------------------------------------------------------------------
* kordo_core.sp  Kordo blocks shared by both top levels
* ------------------------------------------------------------------
* Included inside kordo and kordo_conventional, and at the top level
* of the steady bench, on the nets CLK EN VDD VOUT VSS.

* ------------------------------------------------------------------
* Clock phases and plate drivers
* ------------------------------------------------------------------
Xnonoverlap CLK EN PH1 PH2 VDD VSS nonoverlap
Xplatel     PH1 PH2 PLATEL UPL UPBL VDD VSS plate_driver
Xplater     PH2 PH1 PLATER UPR UPBR VDD VSS plate_driver

* wire loads (estimate)
CWPH1   PH1    VSS  30f
CWPH2   PH2    VSS  30f
CWUPL   UPL    VSS  10f
CWUPBL  UPBL   VSS  10f
CWUPR   UPR    VSS  10f
CWUPBR  UPBR   VSS  10f
CWPLL   PLATEL VSS  200f
CWPLR   PLATER VSS  200f

* ------------------------------------------------------------------
* Level shifters on VOUT
* ------------------------------------------------------------------
Xshiftl UPL UPBL LSL VOUT VSS level_shifter
Xshiftr UPR UPBR LSR VOUT VSS level_shifter

* wire loads (estimate)
CWLSL   LSL    VSS  20f
CWLSR   LSR    VSS  20f

* ------------------------------------------------------------------
* Flying capacitors
* ------------------------------------------------------------------
* 165 units of 30 um x 30 um give 300 pF at nominal. The top plate (c0)
* sits on the pump node so that the bottom plate's substrate capacitance
* loads the plate driver, not the pump node.
XCFL PUMPL PLATEL sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=165
XCFR PUMPR PLATER sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=165

* bottom plates to substrate (estimate)
* metal3 30.28 um square a unit: 165 x 916.9 um2 x 0.0124 fF/um2 = 1.88 pF,
* 165 x 121.1 um x 0.041 fF/um = 0.82 pF
CBPL    PLATEL VSS  2.70p
CBPR    PLATER VSS  2.70p

* ------------------------------------------------------------------
* Booster
* ------------------------------------------------------------------
Xbooster VDD PUMPL PUMPR VSS booster

* pump node straps over the capacitor arrays (estimate)
CWPUL   PUMPL  VSS  0.5p
CWPUR   PUMPR  VSS  0.5p

* output strap (estimate)
CWOUT   VOUT   VSS  0.3p
