* CML to CMOS clock
.subckt c2mos inp inn out outb vdd vss

* Each side is AC coupled into a self-biased inverter, so its output switches
* at the mean of the interpolator output and the duty cycle does not depend
* on the CML common mode. out comes from inn through three inversions.

* out side
* 100 fF coupling against about 20 fF of inverter input, 41 kohm feedback
XCa inn ga sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRfa ya ga vss sky130_fd_pr__res_high_po_0p35 l=40
* lvt so that the biased inverter keeps gain at ss_cold (pfet lvt needs L>=0.35)
XNa1 ya ga vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPa1 ya ga vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
* pfet 3x to balance rise and fall into the output stage
XNa2 za ya vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPa2 za ya vdd vdd sky130_fd_pr__pfet_01v8 W=9 L=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
* 7 and 19 um give 40 to 60 ps (20 to 80 %) into 120 fF at tt, written
* with m because the kit's multi-finger bins fail at some corners
XNa3 out za vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=2
XPa3 out za vdd vdd sky130_fd_pr__pfet_01v8 W=4.75 L=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08 m=4

* outb side
* 100 fF coupling against about 20 fF of inverter input, 41 kohm feedback
XCb inp gb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRfb yb gb vss sky130_fd_pr__res_high_po_0p35 l=40
* lvt so that the biased inverter keeps gain at ss_cold (pfet lvt needs L>=0.35)
XNb1 yb gb vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPb1 yb gb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
* pfet 3x to balance rise and fall into the output stage
XNb2 zb yb vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPb2 zb yb vdd vdd sky130_fd_pr__pfet_01v8 W=9 L=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
* 7 and 19 um give 40 to 60 ps (20 to 80 %) into 120 fF at tt, written
* with m because the kit's multi-finger bins fail at some corners
XNb3 outb zb vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=2
XPb3 outb zb vdd vdd sky130_fd_pr__pfet_01v8 W=4.75 L=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08 m=4

* cross-coupled inverters pull za and zb into step, a third of their drivers
XNk1 zb za vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPk1 zb za vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNk2 za zb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPk2 za zb vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends c2mos
