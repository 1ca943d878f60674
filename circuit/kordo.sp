* ------------------------------------------------------------------
* kordo.sp  Kordo voltage doubler top level
* ------------------------------------------------------------------
.subckt kordo CLK EN VDD VOUT VSS
.include kordo_body.sp
.ends kordo
