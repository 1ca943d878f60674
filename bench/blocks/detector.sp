* ------------------------------------------------------------------
* detector.sp  Opposite plate level that releases the pull-up
* ------------------------------------------------------------------
.include ../../circuit/plate_driver.sp

* ------------------------------------------------------------------
* Driver with PU asserted and the opposite plate swept
* ------------------------------------------------------------------
Vsupply  vdd      0 {vdd}
Vassert  on       0 {vdd}
Vnegate  off      0 0
Vplate   opposite 0 0
Xdriver  on off plate opposite up upb vdd 0 plate_driver

* the plate on its bottom-plate load, the level-shifter inputs on theirs
Cplate   plate 0 2.7p
Cup      up    0 50f
Cupb     upb   0 50f

* ------------------------------------------------------------------
* Sweep and figures
* ------------------------------------------------------------------
* The detector trips where its output crosses mid-supply. It has no
* hysteresis, so a rising sweep finds the level of a falling plate.
* trip_fraction is that level over VDD.
.csparam rail={vdd}
.control
dc Vplate 0 3 1m
let half = rail/2
meas dc trip_v when v(xdriver.fallen)=half fall=1
let trip_fraction = trip_v/rail
print trip_fraction
.endc
