* ------------------------------------------------------------------
* flying_cap.sp  Flying capacitor value and bottom-plate load at 1 MHz
* ------------------------------------------------------------------
.include ../../circuit/flying_cap.sp

* ------------------------------------------------------------------
* Array with a 0 V source on every port
* ------------------------------------------------------------------
Vtop  top  0  dc 0 ac 1
Vbot  bot  0  dc 0 ac 0
Vvss  vss  0  dc 0
Xcap  top bot vss flying_cap

* ------------------------------------------------------------------
* Two AC runs
* ------------------------------------------------------------------
* The first drives TOP and reads BOT's source, the second drives BOT
* with TOP held at 0 V and reads the substrate's. Each source current
* is j w C at 1 V, so a negative figure means a wrong sign, not a small
* load. Each run has its own plot, so the first figure is carried into
* the second as a variable.
.control
ac lin 1 1meg 1meg
let omega = 2*pi*real(frequency)
let capacitance = imag(i(Vbot))/omega*1e12
echo "capacitance_pF = $&capacitance"
set capacitance = "$&capacitance"

alter @Vtop[acmag] = 0
alter @Vbot[acmag] = 1
ac lin 1 1meg 1meg
let omega = 2*pi*real(frequency)
let bottom = imag(i(Vvss))/omega*1e12
let ratio = 100*bottom/$capacitance
echo "bottom_pF = $&bottom"
echo "bottom_ratio_pct = $&ratio"
.endc
