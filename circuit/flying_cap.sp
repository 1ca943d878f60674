* ------------------------------------------------------------------
* flying_cap.sp  Flying capacitor array of MIM units
* ------------------------------------------------------------------

.subckt flying_cap TOP BOT VSS

* Top plate (c0) on the pump node, bottom plate (c1) on the plate
XC    TOP BOT  sky130_fd_pr__cap_mim_m3_1  w=30 l=30 m=165   $ 300 pF at nominal, 165 units of the kit's largest size

* VSS is the substrate under the array. It carries no device here, and
* only the extracted netlist gives it the bottom plate's capacitance.

.ends flying_cap
