* ------------------------------------------------------------------
* level_shifter.sp  Level shifter delay, supply current and start-up
* ------------------------------------------------------------------

.include ../../circuit/level_shifter.sp
.include ../../circuit/transfer.sp

.param vout = {2*vdd - 0.3}

* ------------------------------------------------------------------
* Input drivers
* ------------------------------------------------------------------
.subckt driver IN OUT VDD VSS
XMP OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends driver

Vdd      vdd      0  {vdd}
Vclock   clock    0  pulse(0 {vdd} 5n 1n 1n 99n 200n)

* ------------------------------------------------------------------
* Load
* ------------------------------------------------------------------
* Each output drives the gate of XMAL in a transfer stage whose pump
* nodes move 3 ns after the input edge, as the plates do after t_d.
Vload_pumpl  load_pumpl  0  pulse({2*vdd} {vdd} 8.5n 1n 1n 99n 200n)
Vload_pumpr  load_pumpr  0  pulse({vdd} {2*vdd} 8.5n 1n 1n 99n 200n)

* ------------------------------------------------------------------
* Shifter at the working VOUT
* ------------------------------------------------------------------
Vvout    vout     0  {vout}
Vwell    well     0  {vout}
Xdrive_in   clock in  vdd 0 driver
Xdrive_inb  in    inb vdd 0 driver
Xshift in inb out vout 0 level_shifter
Xload load_pumpl load_pumpr well well well out well vdd 0 transfer
Cwire out 0 20f

.meas tran t_in_fall   when v(in)='vdd/2' fall=2
.meas tran t_out_fall  when v(out)='0.1*vout' fall=2
.meas tran t_in_rise   when v(in)='vdd/2' rise=2
.meas tran t_out_rise  when v(out)='0.9*vout' rise=2
.meas tran delay_fall  param='t_out_fall - t_in_fall'
.meas tran delay_rise  param='t_out_rise - t_in_rise'

* ------------------------------------------------------------------
* Shifter at VOUT of 2 VDD for gate stress
* ------------------------------------------------------------------
Vvout_stress  vout_stress  0  {2*vdd}
Xdrive_stress_in   clock      in_stress  vdd 0 driver
Xdrive_stress_inb  in_stress  inb_stress vdd 0 driver
Xstress in_stress inb_stress out_stress vout_stress 0 level_shifter
Xload_stress load_pumpl load_pumpr vout_stress vout_stress vout_stress
+ out_stress vout_stress vdd 0 transfer
Cwire_stress out_stress 0 20f

* Largest gate-source or gate-drain voltage of any device in Xstress
Bstress stress 0 v=max(max(max(abs(v(in_stress)), abs(v(in_stress) - v(xstress.qb))),
+ max(abs(v(inb_stress)), abs(v(inb_stress) - v(xstress.q)))),
+ max(max(abs(v(vout_stress) - v(xstress.q)), abs(v(vout_stress) - v(xstress.qb))),
+ max(abs(v(xstress.q) - v(xstress.qb)),
+ max(abs(v(xstress.qb)), abs(v(xstress.qb) - v(out_stress))))))
.meas tran v_gate_max max v(stress) from=0 to=400n

* ------------------------------------------------------------------
* Start-up with VOUT rising from 0.3 V
* ------------------------------------------------------------------
Vvout_start   vout_start_supply  0           pwl(0 0.3 2u {vout} 3u {vout})
Vsense_start  vout_start_supply  vout_start  0
Xdrive_start_in   clock     in_start  vdd 0 driver
Xdrive_start_inb  in_start  inb_start vdd 0 driver
Xstart in_start inb_start out_start vout_start 0 level_shifter
Xload_start vout_start vout_start vout_start vout_start vout_start
+ out_start vout_start vdd 0 transfer
Cwire_start out_start 0 20f

* Static current is taken here once VOUT is flat, because in the copy
* above the falling gate of XMAL pulls charge through OUT for 70 ns
* after each pump edge.
.meas tran iq_high avg i(Vsense_start) from=2.78u to=2.80u
.meas tran iq_low  avg i(Vsense_start) from=2.88u to=2.90u

.save v(vdd) v(in) v(out) v(in_stress) v(inb_stress) v(out_stress)
+ v(xstress.q) v(xstress.qb) v(vout_stress) v(in_start) v(out_start)
+ v(vout_start) v(stress) i(Vsense_start)
.tran 10p 3u 0 0.2n

* Each sample falls 95 ns after a clock edge, just before the next one.
* The output counts as following when it is above 90 % of VOUT with IN
* high, or below 10 % with IN low.
.control
run
let supply = v(vdd)[0]
let step = 0
let last_miss = -1
while step < 30
  let sample = 95e-9 + step*100e-9
  let index = mean(pos(sample - time))*length(time)
  let level_in = v(in_start)[index]
  let level_out = v(out_start)[index]
  let level_vout = v(vout_start)[index]
  let high_ok = (level_in gt supply/2) and (level_out gt 0.9*level_vout)
  let low_ok = (level_in lt supply/2) and (level_out lt 0.1*level_vout)
  if (high_ok or low_ok) eq 0
    let last_miss = step
  end
  let step = step + 1
end
let edge = 6e-9 + (last_miss + 1)*100e-9
let index = mean(pos(edge - time))*length(time)
let startup_vout = v(vout_start)[index]
let startup_ok = last_miss lt 29
echo "startup_vout = $&startup_vout"
echo "startup_ok = $&startup_ok"
quit
.endc
