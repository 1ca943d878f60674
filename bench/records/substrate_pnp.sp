* ------------------------------------------------------------------
* substrate_pnp.sp  Vertical PNP at each p+ drain in the VOUT wells
* ------------------------------------------------------------------
* Emitter on the p+ drain, base on the well (VOUT), collector on the
* substrate through VSUBSTRATE, so that i(vsubstrate) is the substrate
* current. Each multiplier gives the PNP the saturation current of the
* drain junction it stands for, from the drain's ad and pd and the
* g5v0d10v5 PMOS junction parameters at 27 C (jss 2.148e-5 A/m2, jsws
* 4.02e-12 A/m), against 7.15e-18 A for one 3.4 um by 3.4 um emitter.
* The PMOS model keeps its own drain diode in parallel, so about half
* of the forward current flows through each.

VSUBSTRATE SUB VSS 0

* transfer PMOS drains on the pump nodes, ad 85.84 um2, pd 596.6 um
XQPUMPL SUB VOUT PUMPL          sky130_fd_pr__pnp_05v5_W3p40L3p40 m=593 mult=593
XQPUMPR SUB VOUT PUMPR          sky130_fd_pr__pnp_05v5_W3p40L3p40 m=593 mult=593

* turn-off PMOS drains on the transfer gates, ad 14.5 um2, pd 101.2 um
XQGL    SUB VOUT xtransfer.gl   sky130_fd_pr__pnp_05v5_W3p40L3p40 m=100 mult=100
XQGR    SUB VOUT xtransfer.gr   sky130_fd_pr__pnp_05v5_W3p40L3p40 m=100 mult=100

* level-shifter output PMOS drains, ad 3.48 um2, pd 24.6 um
XQLSL   SUB VOUT LSL            sky130_fd_pr__pnp_05v5_W3p40L3p40 m=24 mult=24
XQLSR   SUB VOUT LSR            sky130_fd_pr__pnp_05v5_W3p40L3p40 m=24 mult=24

* level-shifter load PMOS drains, ad 2.9 um2, pd 20.6 um
XQQL    SUB VOUT xshiftl.q      sky130_fd_pr__pnp_05v5_W3p40L3p40 m=20 mult=20
XQQBL   SUB VOUT xshiftl.qb     sky130_fd_pr__pnp_05v5_W3p40L3p40 m=20 mult=20
XQQR    SUB VOUT xshiftr.q      sky130_fd_pr__pnp_05v5_W3p40L3p40 m=20 mult=20
XQQBR   SUB VOUT xshiftr.qb     sky130_fd_pr__pnp_05v5_W3p40L3p40 m=20 mult=20
