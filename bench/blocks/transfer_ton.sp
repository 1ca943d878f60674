* ------------------------------------------------------------------
* transfer_ton.sp  Transfer gate fall through RGL at a left rising edge
* ------------------------------------------------------------------
.include ../../circuit/transfer.sp

.param vout = {2*vdd - 0.3}

* ------------------------------------------------------------------
* Pump edges and stage
* ------------------------------------------------------------------
* PUMPL rises and PUMPR falls by VDD together. LSL sits at VOUT, so
* XMAL is off, and LSR at 0 V holds GR at VOUT through XMAR.
Vdd      vdd    0  {vdd}
Vvout    vout   0  {vout}
Vpumpl   pumpl  0  pwl(0 {vdd}   10n {vdd}   11n {2*vdd})
Vpumpr   pumpr  0  pwl(0 {2*vdd} 10n {2*vdd} 11n {vdd})
Xstage   pumpl pumpr vout vout vout vout 0 vdd 0 transfer

* GL falls from 2 VDD towards VDD, so 63 % of the fall is 1.368 VDD.
.meas tran t_edge  when v(pumpr)='1.5*vdd' fall=1
.meas tran t_gate  when v(xstage.gl)='1.368*vdd' fall=1
.meas tran tau_on  param='(t_gate - t_edge)*1e9'

.save v(pumpr) v(xstage.gl)
.tran 10p 50n 0 20p
