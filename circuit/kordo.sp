* ------------------------------------------------------------------
* kordo.sp  Kordo voltage doubler top level
* ------------------------------------------------------------------
.subckt kordo CLK VDD VOUT VSS
.include kordo_body.sp
.ends kordo
