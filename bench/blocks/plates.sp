* ------------------------------------------------------------------
* plates.sp  Non-overlap generator driving both plate drivers
* ------------------------------------------------------------------
.include ../../circuit/nonoverlap.sp
.include ../../circuit/plate_driver.sp

* ------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------
Vsupply vdd          0 {vdd}
Vclock  clock_source 0 pulse(0 {vdd} 5n 1n 1n 99n 200n)
Rclock  clock_source clk 200
Venable enable_source 0 {vdd}
Renable enable_source en 200

* ------------------------------------------------------------------
* Blocks under test
* ------------------------------------------------------------------
Xphase clk en ph1 ph2 vdd 0 nonoverlap
Xleft  ph1 ph2 platel upl upbl vdd 0 plate_driver
Xright ph2 ph1 plater upr upbr vdd 0 plate_driver

* phase routing to both drivers, estimate
Cwire1 ph1 0 30f
Cwire2 ph2 0 30f

* level-shifter inputs, one 30 um NMOS gate and 10 fF of wire each
Cupl   upl  0 50f
Cupbl  upbl 0 50f
Cupr   upr  0 50f
Cupbr  upbr 0 50f

* ------------------------------------------------------------------
* Flying capacitors and pump nodes
* ------------------------------------------------------------------
Xcapl    pumpl  platel sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=165
Xcapr    pumpr  plater sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=165
Cbottoml platel 0 2.7p
Cbottomr plater 0 2.7p
Cpumpl   pumpl  0 3p
Cpumpr   pumpr  0 3p
Rpumpl   pumpl  pump_source 1k
Rpumpr   pumpr  pump_source 1k
Vpump    pump_source 0 {1.5*vdd}
.ic v(pumpl)={vdd} v(pumpr)={2*vdd} v(xphase.mst)={vdd}

* ------------------------------------------------------------------
* Transient and figures
* ------------------------------------------------------------------
* Four clock periods, measured in the last. A segment counts as on once
* its gate is 0.4 V past its source, below every corner's threshold,
* so the gaps printed are the conservative ones.
.csparam supply={vdd}
.control
save v(clk) v(ph1) v(ph2) v(platel) v(plater) v(upl) v(upbl)
+ v(xleft.gp1) v(xleft.gp2) v(xleft.gp3) v(xleft.gp4)
+ v(xleft.gn1) v(xleft.gn2) v(xleft.gn3) v(xleft.gn4)
tran 10p 800n 0 20p
let half = supply/2
let low  = 0.1*supply
let high = 0.9*supply
let gate_on_p = supply-0.4
let gate_on_n = 0.4

* clock rising edge, PH1 asserted, left plate rises
meas tran clk_rise   when v(clk)=half rise=1 from=600n > /dev/null
meas tran ph2_fall   when v(ph2)=half fall=1 from=600n > /dev/null
meas tran ph1_rise   when v(ph1)=half rise=1 from=600n > /dev/null
meas tran left_up    when v(platel)=half rise=1 from=600n > /dev/null
meas tran right_down when v(plater)=half fall=1 from=600n > /dev/null
meas tran seg1_on    when v(xleft.gp1)=gate_on_p fall=1 from=600n > /dev/null
meas tran seg2_on    when v(xleft.gp2)=gate_on_p fall=1 from=600n > /dev/null
meas tran seg3_on    when v(xleft.gp3)=gate_on_p fall=1 from=600n > /dev/null
meas tran seg4_on    when v(xleft.gp4)=gate_on_p fall=1 from=600n > /dev/null
meas tran upl_rise   when v(upl)=half rise=1 from=600n > /dev/null
meas tran left_rise trig v(platel) val=low rise=1 from=600n
+ targ v(platel) val=high rise=1 from=600n > /dev/null
meas tran right_fall trig v(plater) val=high fall=1 from=600n
+ targ v(plater) val=low fall=1 from=600n > /dev/null

* clock falling edge, PH2 asserted, left plate falls
meas tran clk_fall   when v(clk)=half fall=1 from=700n > /dev/null
meas tran ph1_fall   when v(ph1)=half fall=1 from=700n > /dev/null
meas tran ph2_rise   when v(ph2)=half rise=1 from=700n > /dev/null
meas tran right_up   when v(plater)=half rise=1 from=700n > /dev/null
meas tran left_down  when v(platel)=half fall=1 from=700n > /dev/null
meas tran upbl_rise  when v(upbl)=half rise=1 from=700n > /dev/null
meas tran upl_fall   when v(upl)=half fall=1 from=700n > /dev/null
meas tran p1_off     when v(xleft.gp1)=gate_on_p rise=1 from=700n > /dev/null
meas tran p2_off     when v(xleft.gp2)=gate_on_p rise=1 from=700n > /dev/null
meas tran p3_off     when v(xleft.gp3)=gate_on_p rise=1 from=700n > /dev/null
meas tran p4_off     when v(xleft.gp4)=gate_on_p rise=1 from=700n > /dev/null
meas tran n1_on      when v(xleft.gn1)=gate_on_n rise=1 from=700n > /dev/null
meas tran right_rise trig v(plater) val=low rise=1 from=700n
+ targ v(plater) val=high rise=1 from=700n > /dev/null
meas tran left_fall trig v(platel) val=high fall=1 from=700n
+ targ v(platel) val=low fall=1 from=700n > /dev/null

* figures
let td_rise_ns        = (ph1_rise-ph2_fall)*1e9
let td_fall_ns        = (ph2_rise-ph1_fall)*1e9
let lead_ph1_ns       = (left_up-right_down)*1e9
let lead_ph2_ns       = (right_up-left_down)*1e9
let seg_step_ns       = (seg4_on-seg1_on)*1e9/3
let seg1_delay_ns     = (seg1_on-ph1_rise)*1e9
let up_set_ns         = (upl_rise-left_up)*1e9
let upb_clear_ns      = (upbl_rise-ph1_fall)*1e9
let up_clear_ns       = (upl_fall-ph1_fall)*1e9
let last_p_off        = max(max(p1_off, p2_off), max(p3_off, p4_off))
let gap_p_off_n_on_ns = (n1_on-last_p_off)*1e9
let plate_delay_ns    = (left_up-clk_rise)*1e9
let left_rise_ns      = left_rise*1e9
let left_fall_ns      = left_fall*1e9
let right_rise_ns     = right_rise*1e9
let right_fall_ns     = right_fall*1e9
print td_rise_ns td_fall_ns lead_ph1_ns lead_ph2_ns
print seg1_delay_ns seg_step_ns up_set_ns upb_clear_ns up_clear_ns gap_p_off_n_on_ns
print left_rise_ns left_fall_ns right_rise_ns right_fall_ns plate_delay_ns
.endc
