* ------------------------------------------------------------------
* plate_ron.sp  On-resistance of the whole final plate-driver devices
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
* The operating point has the delay line settled, so every segment of
* the asserted side is on. The opposite plate sits low, which lets the
* pull-up start.
Xpullup   on  off plate_up   off up_p   upb_p   vdd 0 plate_driver
Xpulldown off on  plate_down off up_n   upb_n   vdd 0 plate_driver

* level-shifter inputs, one 30 um NMOS gate and wire each
Cupp  up_p  0 50f
Cupbp upb_p 0 50f
Cupn  up_n  0 50f
Cupbn upb_n 0 50f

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
let vsg_pullup_min   = v(vdd)-max(max(v(xpullup.gp1), v(xpullup.gp2)), max(v(xpullup.gp3), v(xpullup.gp4)))
let vgs_pulldown_min = min(min(v(xpulldown.gn1), v(xpulldown.gn2)), min(v(xpulldown.gn3), v(xpulldown.gn4)))
print ron_pullup_ohm ron_pulldown_ohm vsg_pullup_min vgs_pulldown_min
.endc
