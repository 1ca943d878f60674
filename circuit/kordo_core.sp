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
Xflyl PUMPL PLATEL VSS flying_cap
Xflyr PUMPR PLATER VSS flying_cap

* ------------------------------------------------------------------
* Booster
* ------------------------------------------------------------------
Xbooster VDD PUMPL PUMPR VSS booster

* pump-node straps from the arrays to the booster and transfer stage
* (estimate). The arrays' own straps are extracted with flying_cap, and
* the figure of the straps over the arrays is kept until the assembly.
CWPUL   PUMPL  VSS  0.5p
CWPUR   PUMPR  VSS  0.5p

* output strap (estimate)
CWOUT   VOUT   VSS  0.3p
