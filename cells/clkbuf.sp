* Clock buffer
.subckt clkbuf in out vdd vss

* input inverter, a light load on the bench line
XN1 x in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 x in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* driver, sinks 0.4 mA of divider current with little drop (m, not nf,
* because the kit's multi-finger bins fail at some corners)
XN2 y x vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 y x vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* output shaping
* The divider puts out between about 1.43 and 1.77 V at tt, which leaves the
* interpolator tails their headroom and keeps its pairs nearly linear.
* R1 || R2 (0.85 kohm) with C1 and the interpolator inputs is a 170 ps time
* constant, a 10 to 90 % rise of about 350 ps (a third of the period), slow
* enough against the 250 ps phase spacing for linear interpolation.
XR1 y out vss sky130_fd_pr__res_high_po_0p69 l=6.1
XR2 vdd out vss sky130_fd_pr__res_high_po_0p69 l=1.3
XC1 out vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* wire loads, 20 x 15 um cell, local metal at 0.15 fF/um
Cw_x x vss 0.45f $ 3 um
Cw_y y vss 1.5f $ 10 um, driver to the resistor head
Cw_out out vss 2.25f $ 15 um, resistors, capacitor and the pin
.ends clkbuf
