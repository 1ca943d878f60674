* ------------------------------------------------------------------
* booster_ron.sp  On-resistance of one booster device
* ------------------------------------------------------------------
.include ../../circuit/booster.sp

* ------------------------------------------------------------------
* XM1L at its budget bias
* ------------------------------------------------------------------
* Gate at the working VOUT, source at VDD, bulk at VSS, 10 mV across.
* XM1R sees 10 mV on its gate and stays off.
Vsupply  vdd    0  {vdd}
Vgate    pumpr  0  {2*vdd - 0.3}
Vdrain   pumpl  0  {vdd + 0.01}
Xbooster vdd pumpl pumpr 0 booster

.control
op
let r_on = (v(pumpl) - v(vdd))/abs(i(Vdrain))
print r_on
.endc
