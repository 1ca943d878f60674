* ------------------------------------------------------------------
* dead_time.sp  Non-overlap generator dead times under plate-driver load
* ------------------------------------------------------------------
.include ../../circuit/nonoverlap.sp

* ------------------------------------------------------------------
* Supply, clock and enable
* ------------------------------------------------------------------
Vsupply vdd           0 {vdd}
Vclock  clock_source  0 pulse(0 {vdd} 5n 1n 1n 99n 200n)
Rclock  clock_source  clk 200
Venable enable_source 0 {vdd}
Renable enable_source en 200

* ------------------------------------------------------------------
* Block under test
* ------------------------------------------------------------------
Xphase clk en ph1 ph2 vdd 0 nonoverlap
.ic v(xphase.mst)={vdd}

* ------------------------------------------------------------------
* Phase loads
* ------------------------------------------------------------------
* Each phase drives the PU input inverter of one plate driver and the
* PD input inverter of the other, over 30 fF of wire. The UP latch and
* UPB gates that PU also drives are left out, so t_d reads about
* 0.14 ns short at ss_cold, on the safe side of its lower bound.
Cwire1  ph1 0 30f
Cwire2  ph2 0 30f

* PH1: PU of the left driver, PD of the right one
XpulN   pu_left   ph1 0   0   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
XpulP   pu_left   ph1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
XpdrN   pd_right  ph1 0   0   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
XpdrP   pd_right  ph1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PH2: PU of the right driver, PD of the left one
XpurN   pu_right  ph2 0   0   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
XpurP   pu_right  ph2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
XpdlN   pd_left   ph2 0   0   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
XpdlP   pd_left   ph2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------
* Transient and figures
* ------------------------------------------------------------------
* Four clock periods, measured in the last: the rising CLK edge at
* 605 ns and the falling one at 706 ns.
.csparam supply={vdd}
.control
save v(ph1) v(ph2)
tran 10p 800n 0 20p
let half = supply/2
meas tran ph2_fall when v(ph2)=half fall=1 from=600n > /dev/null
meas tran ph1_rise when v(ph1)=half rise=1 from=600n > /dev/null
meas tran ph1_fall when v(ph1)=half fall=1 from=700n > /dev/null
meas tran ph2_rise when v(ph2)=half rise=1 from=700n > /dev/null
let td_rise_ns   = (ph1_rise-ph2_fall)*1e9
let td_fall_ns   = (ph2_rise-ph1_fall)*1e9
let dead_time_ns = td_rise_ns
if td_fall_ns < td_rise_ns
  let dead_time_ns = td_fall_ns
end
print td_rise_ns td_fall_ns dead_time_ns
.endc
