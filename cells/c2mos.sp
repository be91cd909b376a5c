* CML to CMOS clock
.subckt c2mos inp inn out outb vdd vss

* The interpolator output is DC coupled into a resistor-loaded pair, so a code
* step reaches the clock within the pair's own delay. A common-mode loop sets
* the loads' supply c so that x and y centre on the trip point of a replica
* of the ya and yb inverters. With resistor loads (x + y) / 2 does not move
* with the differential signal, so neither a phase step nor the interpolator's
* start-up disturbs the loop. out follows inp, and outb follows inn.

* bias
* 15 kohm into the diode gives about 42 uA at tt
XRb vdd bn vss sky130_fd_pr__res_high_po_0p35 l=15
* L=0.5 so the copies hold their current over the tail's headroom
XNb bn bn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 7 copies, about 295 uA at tt
XNt tail bn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7

* input pair
* 8 um steers the whole tail at the interpolator's 0.4 Vppd, about 10 fF of input
XN1 x inp tail vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2 y inn tail vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 3 kohm loads at tt, a gain of about 2
XRlx c x vss sky130_fd_pr__res_high_po_0p35 l=2
XRly c y vss sky130_fd_pr__res_high_po_0p35 l=2
* load supply, wide enough that vc stays above 0.5 V at every corner
XPc c vc vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2

* common-mode loop
* 20 kohm each, light against the loads
XRcx x cm vss sky130_fd_pr__res_high_po_0p35 l=20
XRcy y cm vss sky130_fd_pr__res_high_po_0p35 l=20
* replica at a quarter of the ya and yb inverters, same ratio and length
XNr vm vm vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPr vm vm vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* error amplifier, vc falls while cm is below vm; L=0.5 for gain
XNe1 e1 cm et vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNe2 vc vm et vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPe1 e1 e1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPe2 vc e1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNet et bn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 400 fF makes vc the loop's dominant pole against the strong load supply
XCc vc vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* out side
* pfet 5x centres the duty cycle at ss_cold, where 4x left each output 12 ps
* short of half a period
XNa2 ya x vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPa2 ya x vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pfet 3x to balance rise and fall into the output stage
XNa3 za ya vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPa3 za ya vdd vdd sky130_fd_pr__pfet_01v8 W=9 L=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
* 7 and 19 um give 40 to 60 ps (20 to 80 %) into 120 fF at tt, written
* with m because the kit's multi-finger bins fail at some corners
XNa4 out za vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=2
XPa4 out za vdd vdd sky130_fd_pr__pfet_01v8 W=4.75 L=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08 m=4

* outb side, as the out side
XNb2 yb y vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPb2 yb y vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNb3 zb yb vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPb3 zb yb vdd vdd sky130_fd_pr__pfet_01v8 W=9 L=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XNb4 outb zb vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=2
XPb4 outb zb vdd vdd sky130_fd_pr__pfet_01v8 W=4.75 L=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08 m=4

* cross-coupled inverters pull za and zb into step, nearly as strong as their
* drivers, which holds each output within 8 ps of half a period
XNk1 zb za vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPk1 zb za vdd vdd sky130_fd_pr__pfet_01v8 W=7.5 L=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XNk2 za zb vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPk2 za zb vdd vdd sky130_fd_pr__pfet_01v8 W=7.5 L=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58

* wire loads, 35 x 30 um cell, local metal at 0.15 fF/um
Cw_bn bn vss 2.25f $ 15 um, tail copies and error amplifier
Cw_tail tail vss 0.75f $ 5 um
Cw_x x vss 1.5f $ 10 um, pair, loads and inverter gate
Cw_y y vss 1.5f $ 10 um, pair, loads and inverter gate
Cw_c c vss 1.2f $ 8 um
Cw_vc vc vss 2.25f $ 15 um, to the capacitor
Cw_cm cm vss 0.75f $ 5 um
Cw_vm vm vss 0.45f $ 3 um
Cw_e1 e1 vss 0.45f $ 3 um
Cw_et et vss 0.3f $ 2 um
Cw_ya ya vss 0.6f $ 4 um
Cw_yb yb vss 0.6f $ 4 um
Cw_za za vss 1.2f $ 8 um, cross-coupled and output gates
Cw_zb zb vss 1.2f $ 8 um, cross-coupled and output gates
Cw_out out vss 1.5f $ 10 um, output drains to the pin
Cw_outb outb vss 1.5f $ 10 um, output drains to the pin
.ends c2mos
