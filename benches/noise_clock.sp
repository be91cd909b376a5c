* Clock path noise testbench at the interpolator crossing

* include
* The model's noise script supplies the models and the cells.

* parameters
* Code 0 runs on the I pair alone, so it crosses where ki equals kib. At that
* instant each clkbuf driver has long since switched and its output network
* is mid-ramp, so ki and kib are fed here by copies of that network (R1, R2,
* C1) from a driver node held at half supply. A clkbuf biased at its trip
* point instead would amplify its own noise by the inverter gain, which a
* switching buffer never shows at the crossing.
.param vy={vdd/2}

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Xbias vdd vss nb_ctle nb_pi rx_bias

* I and Ib through the clkbuf output network, I driven for the transfer
Vyi yi 0 dc {vy} ac 1
Vyib yib 0 dc {vy}
XR1i yi ki vss sky130_fd_pr__res_high_po_0p69 l=6.1
XR2i vdd ki vss sky130_fd_pr__res_high_po_0p69 l=1.3
XC1i ki vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XR1ib yib kib vss sky130_fd_pr__res_high_po_0p69 l=6.1
XR2ib vdd kib vss sky130_fd_pr__res_high_po_0p69 l=1.3
XC1ib kib vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* Q high and Qb low through their clkbufs, 50 ohm bench source
Vckq ckq_s 0 dc 0
Vckqb ckqb_s 0 dc {vdd}
Rckq ckq_s ckq 50
Rckqb ckqb_s ckqb 50
Xbq ckq kq vdd vss clkbuf
Xbqb ckqb kqb vdd vss clkbuf

* data interpolator at code 0, c2mos as its load
Vsel_i sel_i 0 0
Vsel_q sel_q 0 0
Vw w 0 0
Xpd ki kib kq kqb sel_i sel_q w w w w w w w w nb_pi pdp pdn vdd vss pi
Xcd pdp pdn clk_d clk_db vdd vss c2mos
Cw_ki ki vss 15f
Cw_kib kib vss 15f
Cw_kq kq vss 15f
Cw_kqb kqb vss 15f
Cw_pdp pdp vss 5f
Cw_pdn pdn vss 5f
Cw_clk_d clk_d vss 75f
Cw_clk_db clk_db vss 40f

* KLU breaks .noise, so the sparse solver is forced
.options sparse
.control
set num_threads=1
op
print v(pdp)-v(pdn) v(ki) v(kq) v(kqb)
noise v(pdp,pdn) vyi dec 20 1meg 20g
setplot noise2
print onoise_total
.endc
.end
