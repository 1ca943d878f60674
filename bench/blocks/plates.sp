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

* ------------------------------------------------------------------
* Blocks under test
* ------------------------------------------------------------------
Xphase clk ph1 ph2 lsa lsb vdd 0 nonoverlap
Xleft  ph1 ph2 platel vdd 0 plate_driver
Xright ph2 ph1 plater vdd 0 plate_driver

* phase routing to both drivers, estimate
Cwire1 ph1 0 30f
Cwire2 ph2 0 30f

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
.ic v(pumpl)={vdd} v(pumpr)={2*vdd}

* ------------------------------------------------------------------
* Level-shifter inputs
* ------------------------------------------------------------------
Xlsa1  0 lsa 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xlsa2  0 lsa 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xlsb1  0 lsb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xlsb2  0 lsb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Cwirea lsa 0 20f
Cwireb lsb 0 20f

* ------------------------------------------------------------------
* Transient and figures
* ------------------------------------------------------------------
* Four clock periods, measured in the last. A device counts as on once
* its gate is 0.4 V past its source, below every corner's threshold,
* so the gaps printed are the conservative ones.
.csparam supply={vdd}
.control
save v(clk) v(ph1) v(ph2) v(lsa) v(lsb) v(platel) v(plater)
+ v(xleft.gate_p) v(xleft.gate_n) v(xright.gate_p) v(xright.gate_n)
tran 10p 800n 0 20p
let half = supply/2
let low  = 0.1*supply
let high = 0.9*supply
let gate_on_p = supply-0.4
let gate_on_n = 0.4

* clock rising edge, PH1 asserted
meas tran clk_rise   when v(clk)=half rise=1 from=600n > /dev/null
meas tran ph2_fall   when v(ph2)=half fall=1 from=600n > /dev/null
meas tran ph1_rise   when v(ph1)=half rise=1 from=600n > /dev/null
meas tran lsa_rise   when v(lsa)=half rise=1 from=600n > /dev/null
meas tran lsb_fall   when v(lsb)=half fall=1 from=600n > /dev/null
meas tran left_up    when v(platel)=half rise=1 from=600n > /dev/null
meas tran right_down when v(plater)=half fall=1 from=600n > /dev/null
meas tran left_off_n when v(xleft.gate_n)=gate_on_n fall=1 from=600n > /dev/null
meas tran left_on_p  when v(xleft.gate_p)=gate_on_p fall=1 from=600n > /dev/null
meas tran right_on_n when v(xright.gate_n)=gate_on_n rise=1 from=600n > /dev/null
meas tran left_rise trig v(platel) val=low rise=1 from=600n
+ targ v(platel) val=high rise=1 from=600n > /dev/null
meas tran right_fall trig v(plater) val=high fall=1 from=600n
+ targ v(plater) val=low fall=1 from=600n > /dev/null

* clock falling edge, PH2 asserted
meas tran ph1_fall   when v(ph1)=half fall=1 from=700n > /dev/null
meas tran ph2_rise   when v(ph2)=half rise=1 from=700n > /dev/null
meas tran lsa_fall   when v(lsa)=half fall=1 from=700n > /dev/null
meas tran lsb_rise   when v(lsb)=half rise=1 from=700n > /dev/null
meas tran right_up   when v(plater)=half rise=1 from=700n > /dev/null
meas tran left_down  when v(platel)=half fall=1 from=700n > /dev/null
meas tran left_off_p when v(xleft.gate_p)=gate_on_p rise=1 from=700n > /dev/null
meas tran left_on_n  when v(xleft.gate_n)=gate_on_n rise=1 from=700n > /dev/null
meas tran right_on_p when v(xright.gate_p)=gate_on_p fall=1 from=700n > /dev/null
meas tran right_rise trig v(plater) val=low rise=1 from=700n
+ targ v(plater) val=high rise=1 from=700n > /dev/null
meas tran left_fall trig v(platel) val=high fall=1 from=700n
+ targ v(platel) val=low fall=1 from=700n > /dev/null

* driven edges
* A floating plate drifts with the 1 kohm pump current during the dead
* time. The driven edge runs from the level at which its own device
* turns on, so that the drift is left out.
meas tran start_lr find v(platel) at=left_on_p  > /dev/null
meas tran start_rf find v(plater) at=right_on_n > /dev/null
meas tran start_rr find v(plater) at=right_on_p > /dev/null
meas tran start_lf find v(platel) at=left_on_n  > /dev/null
let lr_low  = start_lr+0.1*(supply-start_lr)
let lr_high = start_lr+0.9*(supply-start_lr)
let rr_low  = start_rr+0.1*(supply-start_rr)
let rr_high = start_rr+0.9*(supply-start_rr)
let rf_high = 0.9*start_rf
let rf_low  = 0.1*start_rf
let lf_high = 0.9*start_lf
let lf_low  = 0.1*start_lf
meas tran left_rise_drv trig v(platel) val=lr_low rise=1 from=600n
+ targ v(platel) val=lr_high rise=1 from=600n > /dev/null
meas tran right_fall_drv trig v(plater) val=rf_high fall=1 from=600n
+ targ v(plater) val=rf_low fall=1 from=600n > /dev/null
meas tran right_rise_drv trig v(plater) val=rr_low rise=1 from=700n
+ targ v(plater) val=rr_high rise=1 from=700n > /dev/null
meas tran left_fall_drv trig v(platel) val=lf_high fall=1 from=700n
+ targ v(platel) val=lf_low fall=1 from=700n > /dev/null

* figures
let td_rise_ns         = (ph1_rise-ph2_fall)*1e9
let td_fall_ns         = (ph2_rise-ph1_fall)*1e9
let lsa_rise_lead_ns   = (ph1_rise-lsa_rise)*1e9
let lsb_fall_lead_ns   = (ph1_rise-lsb_fall)*1e9
let lsa_fall_lead_ns   = (ph2_rise-lsa_fall)*1e9
let lsb_rise_lead_ns   = (ph2_rise-lsb_rise)*1e9
let ls_margin_ns       = min(lsa_rise_lead_ns-td_rise_ns, lsb_fall_lead_ns-td_rise_ns)
let ls_margin_ns       = min(ls_margin_ns, min(lsa_fall_lead_ns-td_fall_ns, lsb_rise_lead_ns-td_fall_ns))
let plate_delay_ns     = (left_up-clk_rise)*1e9
let delta_ph1_ns       = (right_down-left_up)*1e9
let delta_ph2_ns       = (left_down-right_up)*1e9
let left_rise_ns       = left_rise*1e9
let left_fall_ns       = left_fall*1e9
let right_rise_ns      = right_rise*1e9
let right_fall_ns      = right_fall*1e9
let left_rise_drv_ns   = left_rise_drv*1e9
let left_fall_drv_ns   = left_fall_drv*1e9
let right_rise_drv_ns  = right_rise_drv*1e9
let right_fall_drv_ns  = right_fall_drv*1e9
let gap_p_off_n_on_ns  = (left_on_n-left_off_p)*1e9
let gap_n_off_p_on_ns  = (left_on_p-left_off_n)*1e9
print td_rise_ns td_fall_ns
print lsa_rise_lead_ns lsb_fall_lead_ns lsa_fall_lead_ns lsb_rise_lead_ns ls_margin_ns
print delta_ph1_ns delta_ph2_ns
print left_rise_ns left_fall_ns right_rise_ns right_fall_ns
print left_rise_drv_ns left_fall_drv_ns right_rise_drv_ns right_fall_drv_ns
print gap_p_off_n_on_ns gap_n_off_p_on_ns plate_delay_ns
.endc
