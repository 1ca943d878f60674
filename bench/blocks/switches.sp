* ------------------------------------------------------------------
* switches.sp  Booster and transfer switch figures
* ------------------------------------------------------------------

.include ../../circuit/booster.sp
.include ../../circuit/transfer.sp
.include ../../circuit/transfer_conventional.sp

.param vout   = {2*vdd - 0.3}
.param vsmall = 0.01
.param vres   = 0.1

* ------------------------------------------------------------------
* On-resistance at the bias in use
* ------------------------------------------------------------------
* Sources marked with a node such as xgate.gr reach the subcircuit's
* internal gate node, which ngspice names this way when it flattens.

* XM1L, gate at VOUT, source at VDD, bulk at VSS
Vboost_vdd    boost_vdd    0  {vdd}
Vboost_pumpl  boost_pumpl  0  {vdd + vsmall}
Vboost_pumpr  boost_pumpr  0  {vout}
Xboost boost_vdd boost_pumpl boost_pumpr 0 booster

* XM4L, gate at VDD, source at VOUT
Von_pumpl     on_pumpl     0  {vout}
Von_pumpr     on_pumpr     0  {vdd}
Von_outl      on_outl      0  {vout - vsmall}
Von_vout      on_vout      0  {vout}
Xon on_pumpl on_pumpr on_outl on_vout on_vout on_vout on_vout on_pumpr 0 transfer
Xon_conv on_pumpl on_pumpr on_outl_conv on_vout on_vout on_vout on_vout
+ on_pumpr 0 transfer_conventional
Von_outl_conv on_outl_conv 0  {vout - vsmall}

* XMAR from VOUT with its gate at 0 V, and RGL. Every node of the stage
* but VOUT sits at VOUT - vsmall, so RGR carries nothing, and XMAL is
* off with its gate at VOUT.
Vgate_pump    gate_pump    0  {vout - vsmall}
Vgate_vout    gate_vout    0  {vout}
Vgate_gr      xgate.gr     0  {vout - vsmall}
Vgate_gl      xgate.gl     0  {vout - vsmall - vres}
Xgate gate_pump gate_pump gate_pump gate_pump gate_vout gate_vout 0 gate_pump 0 transfer

.meas tran r_m1      find par('-vsmall/i(Vboost_pumpl)') at=0
.meas tran r_m4      find par('vsmall/i(Von_outl)')      at=0
.meas tran r_m4_conv find par('vsmall/i(Von_outl_conv)') at=0
.meas tran r_g       find par('vres/i(Vgate_gl)')        at=0
.meas tran i_gr      find i(Vgate_gr)                    at=0
.meas tran r_ma      param='vsmall/i_gr'

* ------------------------------------------------------------------
* Gate fall through RGL at the left rising edge
* ------------------------------------------------------------------
* PUMPL rises and PUMPR falls by VDD together, LSL is high and LSR low.
Vedge_pumpl   edge_pumpl   0  pwl(0 {vdd}   10n {vdd}   11n {2*vdd})
Vedge_pumpr   edge_pumpr   0  pwl(0 {2*vdd} 10n {2*vdd} 11n {vdd})
Vedge_vout    edge_vout    0  {vout}
Xedge edge_pumpl edge_pumpr edge_vout edge_vout edge_vout edge_vout 0 edge_pumpl 0 transfer

.meas tran t_edge    when v(edge_pumpr)='1.5*vdd' fall=1
.meas tran t_gate    when v(xedge.gl)='1.368*vdd' fall=1
.meas tran tau_on    param='t_gate - t_edge'
.meas tran v_start   find v(xedge.gl) at=9n
.meas tran v_end     find v(xedge.gl) at=120n
.meas tran q_volt    integ par('v(xedge.gl) - v(edge_pumpr)') from=9n to=120n
.meas tran c_g       param='q_volt/r_g/(v_start - v_end)'
.meas tran tau_rc    param='r_g*c_g'
.meas tran ma_rc     param='r_ma*c_g'

* ------------------------------------------------------------------
* Turn-off of the outgoing device
* ------------------------------------------------------------------
* M4R delivers with GR at the low PUMPL, then LSR falls and XMAR ties
* GR to VOUT. t_off runs to GR within 0.1 V of VOUT.
Voff_pumpl    off_pumpl    0  {vdd}
Voff_pumpr    off_pumpr    0  {2*vdd}
Voff_vout     off_vout     0  {vout}
Voff_lsr      off_lsr      0  pwl(0 {vout} 10n {vout} 10.3n 0)
Xoff off_pumpl off_pumpr off_vout off_vout off_vout off_vout off_lsr off_pumpl 0 transfer

.meas tran t_lsr     when v(off_lsr)='vout/2' fall=1
.meas tran t_gr      when v(xoff.gr)='vout - 0.1' rise=1
.meas tran t_off     param='t_gr - t_lsr'

.save v(off_lsr) v(xoff.gr) v(edge_pumpr) v(xedge.gl) i(Vboost_pumpl) i(Von_outl) i(Von_outl_conv)
+ i(Vgate_gl) i(Vgate_gr)
.tran 10p 120n 0 50p
