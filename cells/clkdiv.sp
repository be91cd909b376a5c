* Retimed clock divider
.subckt clkdiv ck clk500 clk250 clk250b clk125 ld vdd vss

* buffer ck, minimum input
Xckbuf1_n ck_stage1 ck vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one small input on clk_d
Xckbuf1_p ck_stage1 ck vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xckbuf2_n ck_stage2 ck_stage1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives both phase buffers
Xckbuf2_p ck_stage2 ck_stage1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* split ck_neg and ck_pos from one node
* ck_neg falls 10 to 30 ps ahead of ck_pos at every corner. The master then closes before
* the slave opens through its nmos, and the overlap of the two pmos passes stays short.
Xckbuf_neg_n ck_neg ck_stage2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four flops, slower than ckbuf_pos on purpose
Xckbuf_neg_p ck_neg ck_stage2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xckbuf_mid_n ck_stage3 ck_stage2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light stage, sets the skew
Xckbuf_mid_p ck_stage3 ck_stage2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xckbuf_pos_n ck_pos ck_stage3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four flops
Xckbuf_pos_p ck_pos ck_stage3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cw_ck_neg ck_neg vss 3.9f $ 26 um, along the four flops
Cw_ck_pos ck_pos vss 3.9f $ 26 um, along the four flops

* Flops are static master-slave with clocked keepers.
* The three state flops count through all eight states, so every power-up state lies
* on the sequence and the divider needs no reset.

* store clk500 state
Xdiv2_master_pass_n div2_qb ck_neg div2_master vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 1 GHz has slack at ss_cold
Xdiv2_master_pass_p div2_qb ck_pos div2_master vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv2_master_inv_n div2_master_b div2_master vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv2_master_inv_p div2_master_b div2_master vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdiv2_master_keep_p1 div2_master_keep_p div2_master_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv2_master_keep_p2 div2_master ck_neg div2_master_keep_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv2_master_keep_n2 div2_master ck_pos div2_master_keep_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv2_master_keep_n1 div2_master_keep_n div2_master_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv2_slave_pass_n div2_master_b ck_pos div2_slave vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv2_slave_pass_p div2_master_b ck_neg div2_slave vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv2_slave_inv_n div2_q div2_slave vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled, drives logic and a buffer
Xdiv2_slave_inv_p div2_q div2_slave vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xdiv2_slave_keep_p1 div2_slave_keep_p div2_q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv2_slave_keep_p2 div2_slave ck_pos div2_slave_keep_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv2_slave_keep_n2 div2_slave ck_neg div2_slave_keep_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv2_slave_keep_n1 div2_slave_keep_n div2_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* store clk250 state
Xdiv4_master_pass_n div4_d ck_neg div4_master vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 1 GHz has slack at ss_cold
Xdiv4_master_pass_p div4_d ck_pos div4_master vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv4_master_inv_n div4_master_b div4_master vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv4_master_inv_p div4_master_b div4_master vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdiv4_master_keep_p1 div4_master_keep_p div4_master_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv4_master_keep_p2 div4_master ck_neg div4_master_keep_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv4_master_keep_n2 div4_master ck_pos div4_master_keep_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv4_master_keep_n1 div4_master_keep_n div4_master_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv4_slave_pass_n div4_master_b ck_pos div4_slave vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv4_slave_pass_p div4_master_b ck_neg div4_slave vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv4_slave_inv_n div4_q div4_slave vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled, drives logic and a buffer
Xdiv4_slave_inv_p div4_q div4_slave vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xdiv4_slave_keep_p1 div4_slave_keep_p div4_q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv4_slave_keep_p2 div4_slave ck_pos div4_slave_keep_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv4_slave_keep_n2 div4_slave ck_neg div4_slave_keep_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv4_slave_keep_n1 div4_slave_keep_n div4_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* store clk125 state
Xdiv8_master_pass_n div8_d ck_neg div8_master vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 1 GHz has slack at ss_cold
Xdiv8_master_pass_p div8_d ck_pos div8_master vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv8_master_inv_n div8_master_b div8_master vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv8_master_inv_p div8_master_b div8_master vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdiv8_master_keep_p1 div8_master_keep_p div8_master_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv8_master_keep_p2 div8_master ck_neg div8_master_keep_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv8_master_keep_n2 div8_master ck_pos div8_master_keep_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv8_master_keep_n1 div8_master_keep_n div8_master_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv8_slave_pass_n div8_master_b ck_pos div8_slave vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv8_slave_pass_p div8_master_b ck_neg div8_slave vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv8_slave_inv_n div8_q div8_slave vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled, drives logic and a buffer
Xdiv8_slave_inv_p div8_q div8_slave vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xdiv8_slave_keep_p1 div8_slave_keep_p div8_q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv8_slave_keep_p2 div8_slave ck_pos div8_slave_keep_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv8_slave_keep_n2 div8_slave ck_neg div8_slave_keep_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv8_slave_keep_n1 div8_slave_keep_n div8_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* store ld
Xload_master_pass_n load_d ck_neg load_master vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 1 GHz has slack at ss_cold
Xload_master_pass_p load_d ck_pos load_master vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xload_master_inv_n load_master_b load_master vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xload_master_inv_p load_master_b load_master vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xload_master_keep_p1 load_master_keep_p load_master_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xload_master_keep_p2 load_master ck_neg load_master_keep_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xload_master_keep_n2 load_master ck_pos load_master_keep_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xload_master_keep_n1 load_master_keep_n load_master_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xload_slave_pass_n load_master_b ck_pos load_slave vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xload_slave_pass_p load_master_b ck_neg load_slave vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xload_slave_inv_n load_q load_slave vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled, drives logic and a buffer
Xload_slave_inv_p load_q load_slave vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xload_slave_keep_p1 load_slave_keep_p load_q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xload_slave_keep_p2 load_slave ck_pos load_slave_keep_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xload_slave_keep_n2 load_slave ck_neg load_slave_keep_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xload_slave_keep_n1 load_slave_keep_n load_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* invert states, div2_qb toggles div2
Xdiv2_inv_n div2_qb div2_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xdiv2_inv_p div2_qb div2_q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdiv4_inv_n div4_qb div4_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv4_inv_p div4_qb div4_q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdiv8_inv_n div8_qb div8_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv8_inv_p div8_qb div8_q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* set next div4, xnor of div2 and div4
Xdiv4_next_n1 div4_d div2_q div4_next_n1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 600 ps of setup slack at ss_cold
Xdiv4_next_n2 div4_next_n1 div4_qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv4_next_n3 div4_d div2_qb div4_next_n3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv4_next_n4 div4_next_n3 div4_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv4_next_p1 div4_next_p div2_q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdiv4_next_p2 div4_next_p div4_qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdiv4_next_p3 div4_d div2_qb div4_next_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdiv4_next_p4 div4_d div4_q div4_next_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* toggle div8 when div2 and div4 are both low
Xdiv8_next_n1 div8_d div8_q div8_next_n1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, three in series leave 500 ps of slack at ss_hot
Xdiv8_next_n2 div8_next_n1 div2_qb div8_next_n2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv8_next_n3 div8_next_n2 div4_qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv8_next_n4 div8_d div8_qb div8_next_n4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv8_next_n5 div8_next_n4 div2_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv8_next_n6 div8_next_n4 div4_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdiv8_next_p1 div8_next_p1 div8_q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdiv8_next_p2 div8_next_p1 div2_qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdiv8_next_p3 div8_next_p1 div4_qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdiv8_next_p4 div8_d div8_qb div8_next_p1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdiv8_next_p5 div8_next_p5 div2_q div8_next_p1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdiv8_next_p6 div8_d div4_q div8_next_p5 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* raise ld after the state where div2 and div4 are both high
Xload_next_n1 load_d div2_qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xload_next_n2 load_d div4_qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xload_next_p1 load_next_p div2_qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xload_next_p2 load_d div4_qb load_next_p vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* drive clk500 and ld, about 20 fF each
Xclk500_buf1_n clk500_stage1 div2_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xclk500_buf1_p clk500_stage1 div2_q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xclk500_buf2_n clk500 clk500_stage1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 20 fF
Xclk500_buf2_p clk500 clk500_stage1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xld_buf1_n ld_stage1 load_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xld_buf1_p ld_stage1 load_q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xld_buf2_n ld ld_stage1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four demux inputs and wire
Xld_buf2_p ld ld_stage1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* drive clk250 and clk125, 50 fF plus wire
* Wide devices stay single fingers because the kit's pfet_01v8 with nf=2 drives about
* 2.5 times less current at ff_cold than the same width in one finger.
Xclk250_buf1_n clk250_stage1 div4_q vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fanout of three
Xclk250_buf1_p clk250_stage1 div4_q vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xclk250_buf2_n clk250 clk250_stage1 vss vss sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 70 fF in 100 ps at ss_cold
Xclk250_buf2_p clk250 clk250_stage1 vdd vdd sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
Xclk125_buf1_n clk125_stage1 div8_q vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as clk250
Xclk125_buf1_p clk125_stage1 div8_q vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xclk125_buf2_n clk125 clk125_stage1 vss vss sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as clk250
Xclk125_buf2_p clk125 clk125_stage1 vdd vdd sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66

* drive clk250b with three stages, within 50 ps of clk250
Xclk250b_buf1_n clk250b_stage1 div4_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on div4_q
Xclk250b_buf1_p clk250b_stage1 div4_q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xclk250b_buf2_n clk250b_stage2 clk250b_stage1 vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fanout of three
Xclk250b_buf2_p clk250b_stage2 clk250b_stage1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xclk250b_buf3_n clk250b clk250b_stage2 vss vss sky130_fd_pr__nfet_01v8 W=3.78 L=0.15 nf=1 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 $ 70 fF, fanout of three
Xclk250b_buf3_p clk250b clk250b_stage2 vdd vdd sky130_fd_pr__pfet_01v8 W=7.56 L=0.15 nf=1 ad=2.1924 as=2.1924 pd=15.7 ps=15.7

* wire loads, two rows of 26 x 10 um, local metal at 0.15 fF/um
Cw_ck_stage1 ck_stage1 vss 0.3f $ 2 um
Cw_ck_stage2 ck_stage2 vss 0.6f $ 4 um, three gates
Cw_ck_stage3 ck_stage3 vss 0.3f $ 2 um
Cw_div2_master div2_master vss 0.3f $ 2 um
Cw_div2_master_b div2_master_b vss 0.3f $ 2 um
Cw_div2_slave div2_slave vss 0.3f $ 2 um
Cw_div2_master_keep_p div2_master_keep_p vss 0.15f $ 1 um
Cw_div2_master_keep_n div2_master_keep_n vss 0.15f $ 1 um
Cw_div2_slave_keep_p div2_slave_keep_p vss 0.15f $ 1 um
Cw_div2_slave_keep_n div2_slave_keep_n vss 0.15f $ 1 um
Cw_div2_q div2_q vss 1.8f $ 12 um, down to the gate row
Cw_div4_master div4_master vss 0.3f $ 2 um
Cw_div4_master_b div4_master_b vss 0.3f $ 2 um
Cw_div4_slave div4_slave vss 0.3f $ 2 um
Cw_div4_master_keep_p div4_master_keep_p vss 0.15f $ 1 um
Cw_div4_master_keep_n div4_master_keep_n vss 0.15f $ 1 um
Cw_div4_slave_keep_p div4_slave_keep_p vss 0.15f $ 1 um
Cw_div4_slave_keep_n div4_slave_keep_n vss 0.15f $ 1 um
Cw_div4_q div4_q vss 1.8f $ 12 um, down to the gate row
Cw_div8_master div8_master vss 0.3f $ 2 um
Cw_div8_master_b div8_master_b vss 0.3f $ 2 um
Cw_div8_slave div8_slave vss 0.3f $ 2 um
Cw_div8_master_keep_p div8_master_keep_p vss 0.15f $ 1 um
Cw_div8_master_keep_n div8_master_keep_n vss 0.15f $ 1 um
Cw_div8_slave_keep_p div8_slave_keep_p vss 0.15f $ 1 um
Cw_div8_slave_keep_n div8_slave_keep_n vss 0.15f $ 1 um
Cw_div8_q div8_q vss 1.8f $ 12 um, down to the gate row
Cw_load_master load_master vss 0.3f $ 2 um
Cw_load_master_b load_master_b vss 0.3f $ 2 um
Cw_load_slave load_slave vss 0.3f $ 2 um
Cw_load_master_keep_p load_master_keep_p vss 0.15f $ 1 um
Cw_load_master_keep_n load_master_keep_n vss 0.15f $ 1 um
Cw_load_slave_keep_p load_slave_keep_p vss 0.15f $ 1 um
Cw_load_slave_keep_n load_slave_keep_n vss 0.15f $ 1 um
Cw_load_q load_q vss 1.8f $ 12 um, down to the gate row
Cw_div2_qb div2_qb vss 1.5f $ 10 um, gate row and the div2 master
Cw_div4_qb div4_qb vss 1.5f $ 10 um, gate row
Cw_div8_qb div8_qb vss 1.5f $ 10 um, gate row
Cw_div4_d div4_d vss 1.5f $ 10 um, up to the flop row
Cw_div8_d div8_d vss 1.5f $ 10 um, up to the flop row
Cw_load_d load_d vss 1.5f $ 10 um, up to the flop row
Cw_div4_next_n1 div4_next_n1 vss 0.15f $ 1 um, series node
Cw_div4_next_n3 div4_next_n3 vss 0.15f $ 1 um, series node
Cw_div4_next_p div4_next_p vss 0.15f $ 1 um, series node
Cw_div8_next_n1 div8_next_n1 vss 0.15f $ 1 um, series node
Cw_div8_next_n2 div8_next_n2 vss 0.15f $ 1 um, series node
Cw_div8_next_n4 div8_next_n4 vss 0.15f $ 1 um, series node
Cw_div8_next_p1 div8_next_p1 vss 0.15f $ 1 um, series node
Cw_div8_next_p5 div8_next_p5 vss 0.15f $ 1 um, series node
Cw_load_next_p load_next_p vss 0.15f $ 1 um, series node
Cw_clk500_stage1 clk500_stage1 vss 0.3f $ 2 um
Cw_ld_stage1 ld_stage1 vss 0.3f $ 2 um
Cw_clk250_stage1 clk250_stage1 vss 0.3f $ 2 um
Cw_clk125_stage1 clk125_stage1 vss 0.3f $ 2 um
Cw_clk250b_stage1 clk250b_stage1 vss 0.3f $ 2 um
Cw_clk250b_stage2 clk250b_stage2 vss 0.3f $ 2 um
Cw_clk500 clk500 vss 0.9f $ 6 um, to the cell edge
Cw_ld ld vss 0.9f $ 6 um, to the cell edge
Cw_clk250 clk250 vss 0.9f $ 6 um, to the cell edge
Cw_clk250b clk250b vss 0.9f $ 6 um, to the cell edge
Cw_clk125 clk125 vss 0.9f $ 6 um, to the cell edge
.ends clkdiv
