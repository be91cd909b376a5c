* Phase interpolator
.subckt pi ci cib cq cqb sel_i sel_q w0 w1 w2 w3 w4 w5 w6 w7 nb outp outn vdd vss

* sign selects
* minimum size, static between quadrant changes
XNseli sel_ib sel_i vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPseli sel_ib sel_i vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNselq sel_qb sel_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPselq sel_qb sel_q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input swap for each pair
* Transmission gates pass the 1.4 to 1.8 V clocks mostly through the pfet.
* 1 and 2 um keep their resistance small against the clkbuf source resistance.
XNci_gip gip sel_ib ci vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPci_gip gip sel_i ci vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNcib_gin gin sel_ib cib vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPcib_gin gin sel_i cib vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNcib_gip gip sel_i cib vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPcib_gip gip sel_ib cib vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNci_gin gin sel_i ci vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPci_gin gin sel_ib ci vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNcq_gqp gqp sel_qb cq vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPcq_gqp gqp sel_q cq vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNcqb_gqn gqn sel_qb cqb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPcqb_gqn gqn sel_q cqb vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNcqb_gqp gqp sel_q cqb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPcqb_gqp gqp sel_qb cqb vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNcq_gqn gqn sel_q cq vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPcq_gqn gqn sel_qb cq vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* I and Q pairs
* 16 um per side. The 0.35 V clkbuf swing switches only about 60 % of the
* current, which keeps the interpolation close to linear. Wide devices are
* written with m because the kit's multi-finger bins fail its parameter
* checks at some corners.
XNia outn gip ti vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XNib outp gin ti vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XNqa outn gqp tq vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XNqb outp gqn tq vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4

* loads
* 356 ohm at tt, 0.7 V drop at 2 mA, output common mode near 1.45 V
XRp vdd outp vss sky130_fd_pr__res_high_po_5p73 l=5
XRn vdd outn vss sky130_fd_pr__res_high_po_5p73 l=5
* About 300 fF each. The resulting 130 ps output pole smooths the summed
* currents, which evens out the steps within each quadrant.
XCp outp vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCn outn vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* weight units
* Each unit mirrors 250 uA from nb and steers it to the I pair (w low) or the
* Q pair (w high). Each steering gate has its own driver that rises through
* 16 kohm and falls through 47 kohm into 25 fF, so the gate being turned on
* leads the one being turned off. The handover then never leaves both switches
* off and takes 190 ps (10 to 90 %) at ff_cold, so a code step makes no runt.
* unit 0
* mirror, W=10 L=0.5 against the W=4 L=0.5 bias diode; the short length
* keeps the drain about 70 mV above Vdsat at ss_hot
XNm0 u0 nb vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
* complement of w, minimum size
XNw0 wn0 w0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPw0 wn0 w0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* I gate driver, minimum devices so the resistors set the edges
XPdi0 hi0 w0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRhi0 hi0 si0 vss sky130_fd_pr__res_high_po_0p35 l=15
XNdi0 si0 w0 li0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRli0 li0 vss vss sky130_fd_pr__res_high_po_0p35 l=45
XCi0 si0 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* Q gate driver, minimum devices so the resistors set the edges
XPdq0 hq0 wn0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRhq0 hq0 sq0 vss sky130_fd_pr__res_high_po_0p35 l=15
XNdq0 sq0 wn0 lq0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRlq0 lq0 vss vss sky130_fd_pr__res_high_po_0p35 l=45
XCq0 sq0 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* steering switches, 4 um drop under 0.1 V when on
XNsi0 ti si0 u0 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsq0 tq sq0 u0 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit 1, as unit 0
XNm1 u1 nb vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
XNw1 wn1 w1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPw1 wn1 w1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPdi1 hi1 w1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRhi1 hi1 si1 vss sky130_fd_pr__res_high_po_0p35 l=15
XNdi1 si1 w1 li1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRli1 li1 vss vss sky130_fd_pr__res_high_po_0p35 l=45
XCi1 si1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XPdq1 hq1 wn1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRhq1 hq1 sq1 vss sky130_fd_pr__res_high_po_0p35 l=15
XNdq1 sq1 wn1 lq1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRlq1 lq1 vss vss sky130_fd_pr__res_high_po_0p35 l=45
XCq1 sq1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XNsi1 ti si1 u1 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsq1 tq sq1 u1 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit 2, as unit 0
XNm2 u2 nb vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
XNw2 wn2 w2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPw2 wn2 w2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPdi2 hi2 w2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRhi2 hi2 si2 vss sky130_fd_pr__res_high_po_0p35 l=15
XNdi2 si2 w2 li2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRli2 li2 vss vss sky130_fd_pr__res_high_po_0p35 l=45
XCi2 si2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XPdq2 hq2 wn2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRhq2 hq2 sq2 vss sky130_fd_pr__res_high_po_0p35 l=15
XNdq2 sq2 wn2 lq2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRlq2 lq2 vss vss sky130_fd_pr__res_high_po_0p35 l=45
XCq2 sq2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XNsi2 ti si2 u2 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsq2 tq sq2 u2 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit 3, as unit 0
XNm3 u3 nb vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
XNw3 wn3 w3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPw3 wn3 w3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPdi3 hi3 w3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRhi3 hi3 si3 vss sky130_fd_pr__res_high_po_0p35 l=15
XNdi3 si3 w3 li3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRli3 li3 vss vss sky130_fd_pr__res_high_po_0p35 l=45
XCi3 si3 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XPdq3 hq3 wn3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRhq3 hq3 sq3 vss sky130_fd_pr__res_high_po_0p35 l=15
XNdq3 sq3 wn3 lq3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRlq3 lq3 vss vss sky130_fd_pr__res_high_po_0p35 l=45
XCq3 sq3 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XNsi3 ti si3 u3 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsq3 tq sq3 u3 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit 4, as unit 0
XNm4 u4 nb vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
XNw4 wn4 w4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPw4 wn4 w4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPdi4 hi4 w4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRhi4 hi4 si4 vss sky130_fd_pr__res_high_po_0p35 l=15
XNdi4 si4 w4 li4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRli4 li4 vss vss sky130_fd_pr__res_high_po_0p35 l=45
XCi4 si4 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XPdq4 hq4 wn4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRhq4 hq4 sq4 vss sky130_fd_pr__res_high_po_0p35 l=15
XNdq4 sq4 wn4 lq4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRlq4 lq4 vss vss sky130_fd_pr__res_high_po_0p35 l=45
XCq4 sq4 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XNsi4 ti si4 u4 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsq4 tq sq4 u4 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit 5, as unit 0
XNm5 u5 nb vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
XNw5 wn5 w5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPw5 wn5 w5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPdi5 hi5 w5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRhi5 hi5 si5 vss sky130_fd_pr__res_high_po_0p35 l=15
XNdi5 si5 w5 li5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRli5 li5 vss vss sky130_fd_pr__res_high_po_0p35 l=45
XCi5 si5 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XPdq5 hq5 wn5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRhq5 hq5 sq5 vss sky130_fd_pr__res_high_po_0p35 l=15
XNdq5 sq5 wn5 lq5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRlq5 lq5 vss vss sky130_fd_pr__res_high_po_0p35 l=45
XCq5 sq5 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XNsi5 ti si5 u5 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsq5 tq sq5 u5 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit 6, as unit 0
XNm6 u6 nb vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
XNw6 wn6 w6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPw6 wn6 w6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPdi6 hi6 w6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRhi6 hi6 si6 vss sky130_fd_pr__res_high_po_0p35 l=15
XNdi6 si6 w6 li6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRli6 li6 vss vss sky130_fd_pr__res_high_po_0p35 l=45
XCi6 si6 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XPdq6 hq6 wn6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRhq6 hq6 sq6 vss sky130_fd_pr__res_high_po_0p35 l=15
XNdq6 sq6 wn6 lq6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRlq6 lq6 vss vss sky130_fd_pr__res_high_po_0p35 l=45
XCq6 sq6 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XNsi6 ti si6 u6 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsq6 tq sq6 u6 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit 7, as unit 0
XNm7 u7 nb vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
XNw7 wn7 w7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPw7 wn7 w7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPdi7 hi7 w7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRhi7 hi7 si7 vss sky130_fd_pr__res_high_po_0p35 l=15
XNdi7 si7 w7 li7 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRli7 li7 vss vss sky130_fd_pr__res_high_po_0p35 l=45
XCi7 si7 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XPdq7 hq7 wn7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRhq7 hq7 sq7 vss sky130_fd_pr__res_high_po_0p35 l=15
XNdq7 sq7 wn7 lq7 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRlq7 lq7 vss vss sky130_fd_pr__res_high_po_0p35 l=45
XCq7 sq7 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XNsi7 ti si7 u7 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNsq7 tq sq7 u7 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends pi
