* ------------------------------------------------------------------
* kordo_body.sp  Kordo contents, with the gate-slope transfer stage
* ------------------------------------------------------------------
* Kept apart from the subcircuit so that the steady bench can include
* it at its own top level, where .probe reaches Xtransfer's pins.

.include kordo_core.sp

* OUTL and OUTR join VOUT here, so each device's current is its pin's
Xtransfer PUMPL PUMPR VOUT VOUT VOUT LSL LSR VDD VSS transfer
