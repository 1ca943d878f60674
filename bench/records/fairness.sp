* ------------------------------------------------------------------
* fairness.sp  Bounce of both doublers with one plate driver copy
* ------------------------------------------------------------------
* The bounce bench with the plate ramp and lead of each netlist added.
* scripts/fairness.tcl includes it after the kit, the cells and a
* copy of the plate driver, so it has no title line of its own.
.include ../../circuit/kordo.sp
.include ../../circuit/kordo_conventional.sp

.param vdd=2.5 iload=0.5m tclk=200n
.csparam vdd={vdd}

* ------------------------------------------------------------------
* Kordo with its own package path, clock and load
* ------------------------------------------------------------------
VSUPK   SUPK   0     {vdd}
LPKGK   SUPK   PKGK  2n
RPKGK   PKGK   VDDK  0.5
XDECAPK VDDK   0     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
VCLKK   CLKSK  0     PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
RCLKK   CLKSK  CLKK  200
VENK    ENSK   0     {vdd}
RENK    ENSK   ENK   200
XK      CLKK ENK VDDK VOUTK 0 kordo
XOUTK   VOUTK  0     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=275
BLOADK  VOUTK  0     I = {iload} * min(max(V(VOUTK), 0), 1)

* ------------------------------------------------------------------
* Conventional doubler, the same in every other respect
* ------------------------------------------------------------------
VSUPC   SUPC   0     {vdd}
LPKGC   SUPC   PKGC  2n
RPKGC   PKGC   VDDC  0.5
XDECAPC VDDC   0     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55
VCLKC   CLKSC  0     PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
RCLKC   CLKSC  CLKC  200
VENC    ENSC   0     {vdd}
RENC    ENSC   ENC   200
XC      CLKC ENC VDDC VOUTC 0 kordo_conventional
XOUTC   VOUTC  0     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=275
BLOADC  VOUTC  0     I = {iload} * min(max(V(VOUTC), 0), 1)

* ------------------------------------------------------------------
* Pumped state
* ------------------------------------------------------------------
.ic V(VOUTK)={2*vdd - 400*iload - 0.05} V(XK.PUMPL)={vdd} V(XK.PUMPR)={2*vdd}
+   V(XK.PLATEL)=0 V(XK.PLATER)={vdd} V(XK.Xnonoverlap.mst)={vdd}
.ic V(VOUTC)={2*vdd - 400*iload - 0.05} V(XC.PUMPL)={vdd} V(XC.PUMPR)={2*vdd}
+   V(XC.PLATEL)=0 V(XC.PLATER)={vdd} V(XC.Xnonoverlap.mst)={vdd}

.save V(CLKK) V(VDDK) V(VOUTK) V(XK.PLATEL) V(XK.PLATER)
.save V(CLKC) V(VDDC) V(VOUTC) V(XC.PLATEL) V(XC.PLATER)

* The pumped state settles within about 1 us, so the last of three
* microseconds is measured. A 0.1 ns step moved no figure at tt by more
* than 0.4 % against 0.05 ns.
.option method=gear maxord=2
.tran 0.1n 3u 0 0.1n

.control
run

* settling of both netlists
meas tran vk_early avg V(VOUTK) from=1u to=2u
meas tran vk_late  avg V(VOUTK) from=2u to=3u
meas tran vc_early avg V(VOUTC) from=1u to=2u
meas tran vc_late  avg V(VOUTC) from=2u to=3u
let drift_mv = max(abs(vk_late - vk_early), abs(vc_late - vc_early)) * 1e3
echo "vout_drift_mv = $&drift_mv"
if drift_mv > 2
  echo "error: VOUT drifted $&drift_mv mV in the last microsecond, not settled"
  quit 1
end

* plate lead of both netlists, positive while the falling plate leads
let mid = $&vdd / 2
meas tran krise when V(XK.PLATEL)=$&mid rise=1 from=2u
meas tran kfall when V(XK.PLATER)=$&mid fall=1 from=2u
meas tran crise when V(XC.PLATEL)=$&mid rise=1 from=2u
meas tran cfall when V(XC.PLATER)=$&mid fall=1 from=2u
let lead_ns = (krise - kfall) * 1e9
let lead_conventional_ns = (crise - cfall) * 1e9
echo "lead_ns = $&lead_ns"
echo "lead_conventional_ns = $&lead_conventional_ns"

* rising plate ramp, 10 % to 90 % of VDD, and its end after the clock edge
let low = 0.1 * $&vdd
let high = 0.9 * $&vdd
meas tran kclk when V(CLKK)=$&mid rise=1 from=2u
meas tran cclk when V(CLKC)=$&mid rise=1 from=2u
meas tran kramp trig V(XK.PLATEL) val=$&low rise=1 td=kclk targ V(XK.PLATEL) val=$&high rise=1 td=kclk
meas tran cramp trig V(XC.PLATEL) val=$&low rise=1 td=cclk targ V(XC.PLATEL) val=$&high rise=1 td=cclk
meas tran kend when V(XK.PLATEL)=$&high rise=1 td=kclk
meas tran cend when V(XC.PLATEL)=$&high rise=1 td=cclk
let ramp_ns = kramp * 1e9
let ramp_conventional_ns = cramp * 1e9
let rise_end_ns = (kend - kclk) * 1e9
let rise_end_conventional_ns = (cend - cclk) * 1e9
echo "ramp_ns = $&ramp_ns"
echo "ramp_conventional_ns = $&ramp_conventional_ns"
echo "rise_end_ns = $&rise_end_ns"
echo "rise_end_conventional_ns = $&rise_end_conventional_ns"

set wr_singlescale
set wr_vecnames
wrdata bounce_supply.txt V(CLKK) V(VDDK) V(CLKC) V(VDDC)
.endc
