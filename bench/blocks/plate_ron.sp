* ------------------------------------------------------------------
* plate_ron.sp  On-resistance of the final plate-driver devices
* ------------------------------------------------------------------
.include ../../circuit/plate_driver.sp

* ------------------------------------------------------------------
* Supply and inputs
* ------------------------------------------------------------------
Vsupply vdd 0 {vdd}
Vassert on  0 {vdd}
Vnegate off 0 0

* ------------------------------------------------------------------
* One driver per final device
* ------------------------------------------------------------------
* PU asserted: the chain holds the PMOS gate at VSS, so VSG = vdd.
Xpullup   on  off plate_up   vdd 0 plate_driver
* PD asserted: the chain holds the NMOS gate at VDD, so VGS = vdd.
Xpulldown off on  plate_down vdd 0 plate_driver

* ------------------------------------------------------------------
* Small drain-source voltage
* ------------------------------------------------------------------
.param vprobe=0.05
Vup   plate_up   0 {vdd-vprobe}
Vdown plate_down 0 {vprobe}
.csparam vprobe={vprobe}

.control
op
let ron_pullup_ohm   = vprobe/abs(i(Vup))
let ron_pulldown_ohm = vprobe/abs(i(Vdown))
let vsg_pullup       = v(vdd)-v(xpullup.gate_p)
let vgs_pulldown     = v(xpulldown.gate_n)
print ron_pullup_ohm ron_pulldown_ohm vsg_pullup vgs_pulldown
.endc
