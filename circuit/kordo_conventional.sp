* ------------------------------------------------------------------
* kordo_conventional.sp  Plain cross-coupled doubler for comparison
* ------------------------------------------------------------------
* Identical to kordo except for the transfer stage, which has no gate
* resistor and no turn-off PMOS.
.subckt kordo_conventional CLK EN VDD VOUT VSS
.include kordo_core.sp
Xtransfer PUMPL PUMPR VOUT VOUT VOUT LSL LSR VDD VSS transfer_conventional
.ends kordo_conventional
