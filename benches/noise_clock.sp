* Clock path noise testbench at the interpolator crossing

* include
* The model's noise script supplies the models and the cells.

* parameters
* Code 0 runs on the I pair alone, so holding cki and ckib at the same level
* balances the pair exactly where the output crosses. Q stays high and Qb low.
.param vmid={vdd/2}

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Xbias vdd vss nb_ctle nb_pi rx_bias

* bench clocks held at the crossing, 50 ohm each
Vcki cki_s 0 dc {vmid} ac 1
Vckib ckib_s 0 dc {vmid}
Vckq ckq_s 0 dc {vdd}
Vckqb ckqb_s 0 dc 0
Rcki cki_s cki 50
Rckib ckib_s ckib 50
Rckq ckq_s ckq 50
Rckqb ckqb_s ckqb 50

* clock buffers and the data interpolator at code 0, c2mos as its load
Xbi cki ki vdd vss clkbuf
Xbib ckib kib vdd vss clkbuf
Xbq ckq kq vdd vss clkbuf
Xbqb ckqb kqb vdd vss clkbuf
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
print v(pdp)-v(pdn) v(ki)-v(kib) v(pdp)
noise v(pdp,pdn) vcki dec 20 1meg 20g
setplot noise2
print onoise_total
.endc
.end
