* One-to-four demultiplexer
.subckt demux4 d ckin ck ld q0 q1 q2 q3 vdd vss

* buffer ck, minimum input
Xckbuf1_n ck_stage1 ck vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one small input on clk_d
Xckbuf1_p ck_stage1 ck vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xckbuf2_n ck_stage2 ck_stage1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives both phase buffers
Xckbuf2_p ck_stage2 ck_stage1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* split ck_neg and ck_pos for the shift register and the word
* ckbuf_neg drives half the gates it did with keepers, so it is halved, and ck_neg now
* falls 5 to 15 ps after ck_pos. The shift latches hold their margins through the
* lengths of their pass gates instead.
Xckbuf_neg_n ck_neg ck_stage2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ halved with the keepers, ten pass gates
Xckbuf_neg_p ck_neg ck_stage2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xckbuf_mid_n ck_stage3 ck_stage2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the skew
Xckbuf_mid_p ck_stage3 ck_stage2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xckbuf_pos_n ck_pos ck_stage3 vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ten pass gates, its old size for the phase timing
Xckbuf_pos_p ck_pos ck_stage3 vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Cw_ck_neg ck_neg vss 4f $ 27 um, ten pass gates
Cw_ck_pos ck_pos vss 4f $ 27 um, ten pass gates

* buffer ckin for one flop, minimum size
Xckinbuf1_n ckin_stage1 ckin vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one small input on the clock
Xckinbuf1_p ckin_stage1 ckin vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xckinbuf2_n ckin_stage2 ckin_stage1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xckinbuf2_p ckin_stage2 ckin_stage1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xckinbuf_neg_n ckin_neg ckin_stage2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xckinbuf_neg_p ckin_neg ckin_stage2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xckinbuf_mid_n ckin_stage3 ckin_stage2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xckinbuf_mid_p ckin_stage3 ckin_stage2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xckinbuf_pos_n ckin_pos ckin_stage3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xckinbuf_pos_p ckin_pos ckin_stage3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* The shift and word latches are dynamic, without keepers. Every shift node is rewritten
* each 1 GHz cycle, so it floats for at most half a cycle.

* hold ld through the low half of ck
* ld moves well clear of the rising edge of ck, so ld_held is steady while ck is high and
* word_en opens only in the high half after the load edge.
Xld_pass_n ld ck_neg ld_held vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one small input on ld
Xld_pass_p ld ck_pos ld_held vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* open the word latches in the high half of the load cycle
* word_en_b and word_en follow ck_stage2 through one and two gates, as ck_neg and ck_pos
* do, so the word latches close as the shift masters open.
Xword_nand_n1 word_en_b ck_stage2 word_nand_mid vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, as fast as ckbuf_neg
Xword_nand_n2 word_nand_mid ld_held vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xword_nand_p1 word_en_b ck_stage2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xword_nand_p2 word_en_b ld_held vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xword_en_n word_en word_en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four pass gates
Xword_en_p word_en word_en_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* retime d on ckin
* The retiming flop keeps its clocked keepers, so the sampler's setup time and the
* load on ckin stay as they were.
Xretime_master_pass_n d ckin_neg retime_master vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 1 GHz has slack at ss_cold
Xretime_master_pass_p d ckin_pos retime_master vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xretime_master_inv_n retime_master_b retime_master vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xretime_master_inv_p retime_master_b retime_master vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xretime_master_keep_p1 retime_master_keep_p retime_master_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xretime_master_keep_p2 retime_master ckin_neg retime_master_keep_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xretime_master_keep_n2 retime_master ckin_pos retime_master_keep_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xretime_master_keep_n1 retime_master_keep_n retime_master_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xretime_slave_pass_n retime_master_b ckin_pos retime_slave vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xretime_slave_pass_p retime_master_b ckin_neg retime_slave vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xretime_slave_inv_n retime_q retime_slave vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xretime_slave_inv_p retime_q retime_slave vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xretime_slave_keep_p1 retime_slave_keep_p retime_q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xretime_slave_keep_p2 retime_slave ckin_pos retime_slave_keep_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xretime_slave_keep_n2 retime_slave ckin_neg retime_slave_keep_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xretime_slave_keep_n1 retime_slave_keep_n retime_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* delay the retimed bit for hold
* With ckin = clk_d the retiming flop is clocked through a lighter buffer than the shift
* register, and without these two inverters its output moves within about 10 ps of ck_pos.
Xhold1_n retime_delay retime_q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the pair adds about 80 ps at tt
Xhold1_p retime_delay retime_q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhold2_n retime_late retime_delay vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold2_p retime_late retime_delay vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* shift stage 1
Xshift1_master_pass_n retime_late ck_neg shift1_master vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.2 long, half a cycle from clk_db at ss_cold
Xshift1_master_pass_p retime_late ck_pos shift1_master vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshift1_master_inv_n shift1_master_b shift1_master vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshift1_master_inv_p shift1_master_b shift1_master vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xshift1_slave_pass_n shift1_master_b ck_pos shift1_slave vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.65 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.65 long, hold on the next master
Xshift1_slave_pass_p shift1_master_b ck_neg shift1_slave vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.65 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshift1_slave_inv_n shift1_q shift1_slave vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshift1_slave_inv_p shift1_q shift1_slave vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* shift stage 2
Xshift2_master_pass_n shift1_q ck_neg shift2_master vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.25 long, its slave closes first
Xshift2_master_pass_p shift1_q ck_pos shift2_master vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshift2_master_inv_n shift2_master_b shift2_master vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshift2_master_inv_p shift2_master_b shift2_master vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xshift2_slave_pass_n shift2_master_b ck_pos shift2_slave vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.65 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.65 long, hold on the next master
Xshift2_slave_pass_p shift2_master_b ck_neg shift2_slave vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.65 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshift2_slave_inv_n shift2_q shift2_slave vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshift2_slave_inv_p shift2_q shift2_slave vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* shift stage 3
Xshift3_master_pass_n shift2_q ck_neg shift3_master vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.25 long, its slave closes first
Xshift3_master_pass_p shift2_q ck_pos shift3_master vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshift3_master_inv_n shift3_master_b shift3_master vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshift3_master_inv_p shift3_master_b shift3_master vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xshift3_slave_pass_n shift3_master_b ck_pos shift3_slave vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.65 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.65 long, hold on the next master
Xshift3_slave_pass_p shift3_master_b ck_neg shift3_slave vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.65 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshift3_slave_inv_n shift3_q shift3_slave vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshift3_slave_inv_p shift3_q shift3_slave vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* shift stage 4
Xshift4_master_pass_n shift3_q ck_neg shift4_master vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.25 long, its slave closes first
Xshift4_master_pass_p shift3_q ck_pos shift4_master vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshift4_master_inv_n shift4_master_b shift4_master vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshift4_master_inv_p shift4_master_b shift4_master vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xshift4_slave_pass_n shift4_master_b ck_pos shift4_slave vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.65 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.65 long, hold on the next master
Xshift4_slave_pass_p shift4_master_b ck_neg shift4_slave vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.65 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshift4_slave_inv_n shift4_q shift4_slave vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshift4_slave_inv_p shift4_q shift4_slave vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* store the bit for word bit 0 as a fifth master
Xshift5_master_pass_n shift4_q ck_neg shift5_master vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the shift masters
Xshift5_master_pass_p shift4_q ck_pos shift5_master vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshift5_master_inv_n shift5_master_b shift5_master vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshift5_master_inv_p shift5_master_b shift5_master vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* load the word from the masters of shift stages 2 to 5
* Each master holds through the high half of ck the bit that its stage takes at that
* edge. The word nodes float for the 4 ns between loads.
Xword0_pass_n shift5_master_b word_en word0_slave vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xword0_pass_p shift5_master_b word_en_b word0_slave vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xout0_n q0 word0_slave vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives 15 fF
Xout0_p q0 word0_slave vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xword1_pass_n shift4_master_b word_en word1_slave vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xword1_pass_p shift4_master_b word_en_b word1_slave vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xout1_n q1 word1_slave vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xout1_p q1 word1_slave vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xword2_pass_n shift3_master_b word_en word2_slave vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xword2_pass_p shift3_master_b word_en_b word2_slave vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xout2_n q2 word2_slave vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xout2_p q2 word2_slave vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xword3_pass_n shift2_master_b word_en word3_slave vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xword3_pass_p shift2_master_b word_en_b word3_slave vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xout3_n q3 word3_slave vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xout3_p q3 word3_slave vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire loads, three rows of 40 x 7 um, local metal at 0.15 fF/um
Cw_ck_stage1 ck_stage1 vss 0.3f $ 2 um
Cw_ck_stage2 ck_stage2 vss 0.9f $ 6 um, three gates and the word nand
Cw_ck_stage3 ck_stage3 vss 0.3f $ 2 um
Cw_ckin_stage1 ckin_stage1 vss 0.3f $ 2 um
Cw_ckin_stage2 ckin_stage2 vss 0.3f $ 2 um
Cw_ckin_stage3 ckin_stage3 vss 0.3f $ 2 um
Cw_ckin_neg ckin_neg vss 0.9f $ 6 um, one flop
Cw_ckin_pos ckin_pos vss 0.9f $ 6 um, one flop
Cw_ld_held ld_held vss 0.6f $ 4 um
Cw_word_nand_mid word_nand_mid vss 0.15f $ 1 um, series node
Cw_word_en_b word_en_b vss 2.25f $ 15 um, along the word latches
Cw_word_en word_en vss 2.25f $ 15 um, along the word latches
Cw_retime_master retime_master vss 0.3f $ 2 um
Cw_retime_master_b retime_master_b vss 0.3f $ 2 um
Cw_retime_slave retime_slave vss 0.3f $ 2 um
Cw_retime_master_keep_p retime_master_keep_p vss 0.15f $ 1 um
Cw_retime_master_keep_n retime_master_keep_n vss 0.15f $ 1 um
Cw_retime_slave_keep_p retime_slave_keep_p vss 0.15f $ 1 um
Cw_retime_slave_keep_n retime_slave_keep_n vss 0.15f $ 1 um
Cw_retime_q retime_q vss 0.3f $ 2 um
Cw_retime_delay retime_delay vss 0.3f $ 2 um
Cw_retime_late retime_late vss 0.45f $ 3 um
Cw_shift1_master shift1_master vss 0.3f $ 2 um
Cw_shift1_master_b shift1_master_b vss 0.3f $ 2 um
Cw_shift1_slave shift1_slave vss 0.3f $ 2 um
Cw_shift1_q shift1_q vss 0.45f $ 3 um
Cw_shift2_master shift2_master vss 0.3f $ 2 um
Cw_shift2_master_b shift2_master_b vss 0.9f $ 6 um, and its word latch
Cw_shift2_slave shift2_slave vss 0.3f $ 2 um
Cw_shift2_q shift2_q vss 0.45f $ 3 um
Cw_shift3_master shift3_master vss 0.3f $ 2 um
Cw_shift3_master_b shift3_master_b vss 0.9f $ 6 um, and its word latch
Cw_shift3_slave shift3_slave vss 0.3f $ 2 um
Cw_shift3_q shift3_q vss 0.45f $ 3 um
Cw_shift4_master shift4_master vss 0.3f $ 2 um
Cw_shift4_master_b shift4_master_b vss 0.9f $ 6 um, and its word latch
Cw_shift4_slave shift4_slave vss 0.3f $ 2 um
Cw_shift4_q shift4_q vss 0.45f $ 3 um
Cw_shift5_master shift5_master vss 0.3f $ 2 um
Cw_shift5_master_b shift5_master_b vss 0.9f $ 6 um, and its word latch
Cw_word0_slave word0_slave vss 0.3f $ 2 um
Cw_word1_slave word1_slave vss 0.3f $ 2 um
Cw_word2_slave word2_slave vss 0.3f $ 2 um
Cw_word3_slave word3_slave vss 0.3f $ 2 um
Cw_q0 q0 vss 0.75f $ 5 um, to the cell edge
Cw_q1 q1 vss 0.75f $ 5 um, to the cell edge
Cw_q2 q2 vss 0.75f $ 5 um, to the cell edge
Cw_q3 q3 vss 0.75f $ 5 um, to the cell edge
.ends demux4
