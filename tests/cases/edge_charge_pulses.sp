* ------------------------------------------------------------------
* edge_charge_pulses.sp  Known pin currents for edge_charge.tcl
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Dummy transfer stage
* ------------------------------------------------------------------
* Same ports as transfer, so OUTL and OUTR are probed as pins 3 and 4.
* Each pin current equals the sum of the current sources on its pump
* node, and a positive source flows from VOUT into the pump node.
.subckt edge_dummy PUMPL PUMPR OUTL OUTR VOUT LSL LSR
RL OUTL PUMPL 1
RR OUTR PUMPR 1
.ends

* Same ports again, with the VOUT pin's current drawn from the LSL net,
* so a source on that net sets the current into the VOUT pin (pin 5).
.subckt vout_dummy PUMPL PUMPR OUTL OUTR VOUT LSL LSR
RV VOUT LSL 1
.ends

* ------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------
* Edges cross 1.05 V at 0.5 ns + k x 100 ns, rising at even k.
Vvout vout 0 4
Vclk  clk  0 pulse(0 2.1 0 1n 1n 99n 200n)

* ------------------------------------------------------------------
* Pulse shapes, repeated every half period
* ------------------------------------------------------------------
* An isrc in ngspice 45 rejects the PWL repeat (r=), so the repeated
* shapes are sums of trapezoid PULSE sources whose corners coincide.
* Reverse then forward (sources R and F) is +1 mA from 3 ns to 3.25 ns
* into each half period, then a ramp through zero at 3.75 ns to -1 mA,
* held until 53.5 ns. That is 1 pC reverse and 50 pC forward, and
* forward then reverse is the same in the opposite order.
* Forward alone (FA) is 50 pC and the late reverse (RL) is 0.5 pC.

* OUTL alone, both orders
X1  pumpl1 pumpr1 vout vout vout 0 0 edge_dummy
IR1 pumpl1 0 pulse(0  1m  2n    1n 1n 0.25n  100n)
IF1 pumpl1 0 pulse(0 -1m  3.25n 1n 1n 49.25n 100n)
X2  pumpl2 pumpr2 vout vout vout 0 0 edge_dummy
IF2 pumpl2 0 pulse(0 -1m  2n     1n 1n 49.25n 100n)
IR2 pumpl2 0 pulse(0  1m  52.25n 1n 1n 0.25n  100n)

* OUTR alone, both orders
X3  pumpl3 pumpr3 vout vout vout 0 0 edge_dummy
IR3 pumpr3 0 pulse(0  1m  2n    1n 1n 0.25n  100n)
IF3 pumpr3 0 pulse(0 -1m  3.25n 1n 1n 49.25n 100n)
X4  pumpl4 pumpr4 vout vout vout 0 0 edge_dummy
IF4 pumpr4 0 pulse(0 -1m  2n     1n 1n 49.25n 100n)
IR4 pumpr4 0 pulse(0  1m  52.25n 1n 1n 0.25n  100n)

* Both pins, 1 pC on OUTL and 0.5 pC on OUTR
X5    pumpl5 pumpr5 vout vout vout 0 0 edge_dummy
IR5   pumpl5 0 pulse(0  1m    2n    1n 1n 0.25n  100n)
IF5   pumpl5 0 pulse(0 -1m    3.25n 1n 1n 49.25n 100n)
IFA5  pumpr5 0 pulse(0 -1m    2n    1n 1n 49n    100n)
IRL5  pumpr5 0 pulse(0  0.25m 60n   1n 1n 1n     100n)

* ------------------------------------------------------------------
* Worst edge
* ------------------------------------------------------------------
* 0.5 pC at every edge, raised to 1 pC at the rising edge at 1.2005 us
* (X6) or at the falling edge at 1.9005 us (X7).
X6    pumpl6 pumpr6 vout vout vout 0 0 edge_dummy
IFA6  pumpl6 0 pulse(0 -1m    2n  1n 1n 49n 100n)
IRL6  pumpl6 0 pulse(0  0.25m 60n 1n 1n 1n  100n)
IW6   pumpl6 0 pwl(0 0 1270n 0 1271n 0.25m 1272n 0.25m 1273n 0)
X7    pumpl7 pumpr7 vout vout vout 0 0 edge_dummy
IFA7  pumpl7 0 pulse(0 -1m    2n  1n 1n 49n 100n)
IRL7  pumpl7 0 pulse(0  0.25m 60n 1n 1n 1n  100n)
IW7   pumpl7 0 pwl(0 0 1970n 0 1971n 0.25m 1972n 0.25m 1973n 0)

* ------------------------------------------------------------------
* Charge outside the window
* ------------------------------------------------------------------
* 1 pC at every edge, plus 4 pC after the edge at 1.0005 us, which is
* before the last 1 us, and 4 pC after the edge at 2.0005 us, whose
* half period runs past the end of the run.
X8    pumpl8 pumpr8 vout vout vout 0 0 edge_dummy
IR8   pumpl8 0 pulse(0  1m  2n    1n 1n 0.25n  100n)
IF8   pumpl8 0 pulse(0 -1m  3.25n 1n 1n 49.25n 100n)
IO8   pumpl8 0 pwl(0 0 1020n 0 1021n 2m 1022n 2m 1023n 0 2020n 0 2021n 2m 2022n 2m 2023n 0)

* ------------------------------------------------------------------
* Transfer stage VOUT pin
* ------------------------------------------------------------------
* 0.5 mA into the pin for 10.1 ns after every edge (5.05 pC), then 2 mA
* out of it for 1.1 ns (2.2 pC), as the turn-off path and a
* drain-to-well diode would give.
X10   pumpl10 pumpr10 vout vout vout lsl10 0 vout_dummy
IMA10 lsl10 0 pulse(0 0.5m 2n  0.1n 0.1n 10n 100n)
IDI10 0 lsl10 pulse(0 2m   20n 0.1n 0.1n 1n  100n)

* ------------------------------------------------------------------
* Probes and run
* ------------------------------------------------------------------
* A pin is named by its number, since ngspice 45 ignores I(X1,OUTL).
.probe I(X1,3) I(X1,4) I(X2,3) I(X2,4) I(X3,3) I(X3,4) I(X4,3) I(X4,4)
.probe I(X5,3) I(X5,4) I(X6,3) I(X6,4) I(X7,3) I(X7,4) I(X8,3) I(X8,4)
.probe I(X10,5)

.control
set num_threads=1
set numdgt=12
tran 0.1n 2.05u
set wr_singlescale
set wr_vecnames
wrdata edge_charge_pulses.txt v(clk) x1:outl#branch x1:outr#branch x2:outl#branch x2:outr#branch x3:outl#branch x3:outr#branch x4:outl#branch x4:outr#branch x5:outl#branch x5:outr#branch x6:outl#branch x6:outr#branch x7:outl#branch x7:outr#branch x8:outl#branch x8:outr#branch x10:vout#branch
.endc

.end
