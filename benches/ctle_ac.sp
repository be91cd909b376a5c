* CTLE stage AC testbench

* include
* The sign-off tool supplies the models and the cells.

* parameters
.param rsrc=50 cac=10n

* supplies, one for each stage to read its current
Vdd vdd 0 {vdd}
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}

* differential source, 50 ohm each side, AC coupled into the termination
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac -0.5
Rsp srcp acp {rsrc}
Rsn srcn acn {rsrc}
Cacp acp padp {cac}
Cacn acn padn {cac}

* DUT, each stage loaded by the next
Xbias vdd 0 nb_ctle nb_pi rx_bias
Xterm padp padn vdd 0 rx_term
X1 padp padn midp midn nb_ctle vdd1 0 ctle_stage
Cw_midp midp 0 10f
Cw_midn midn 0 10f
X2 midp midn slp sln nb_ctle vdd2 0 ctle_stage
Cw_slp slp 0 20f
Cw_sln sln 0 20f

* samplers held in precharge
Vclk clk 0 0
Xsa0 slp sln clk sa0p sa0n vdd 0 strongarm
Xsa1 slp sln clk sa1p sa1n vdd 0 strongarm
Xsa2 slp sln clk sa2p sa2n vdd 0 strongarm
Xsa3 slp sln clk sa3p sa3n vdd 0 strongarm

* measures
.control
set num_threads=1
op
* report the operating point
let out_cm_v = (v(midp) + v(midn)) / 2
let pair_out_cm_v = (v(slp) + v(sln)) / 2
let i_stage_ma = -1000 * i(vdd1)
let pair_i_ma = -1000 * (i(vdd1) + i(vdd2))
let tail_v = min(min(v(x1.sp), v(x1.sn)), min(v(x2.sp), v(x2.sn)))
print out_cm_v pair_out_cm_v i_stage_ma pair_i_ma tail_v

* report the tails' saturation margins and the bias current
let ctle1_tail_sat_margin_mv = 1000 * min(v(x1.sp) - @m.x1.xmtp.msky130_fd_pr__nfet_01v8[vdsat], v(x1.sn) - @m.x1.xmtn.msky130_fd_pr__nfet_01v8[vdsat])
let ctle2_tail_sat_margin_mv = 1000 * min(v(x2.sp) - @m.x2.xmtp.msky130_fd_pr__nfet_01v8[vdsat], v(x2.sn) - @m.x2.xmtn.msky130_fd_pr__nfet_01v8[vdsat])
let bias_ua = 1e6 * @m.xbias.xmnc.msky130_fd_pr__nfet_01v8[id]
print ctle1_tail_sat_margin_mv ctle2_tail_sat_margin_mv bias_ua

* read the gains against the pad differential
ac dec 50 100k 20g
let stage = db((v(midp) - v(midn)) / (v(padp) - v(padn)))
let pair = db((v(slp) - v(sln)) / (v(padp) - v(padn)))
meas ac dc_gain_db find stage at=1meg
meas ac peak_db find stage at=1g
meas ac pair_dc_gain_db find pair at=1meg
meas ac pair_peak_db find pair at=1g
let peaking_db = peak_db - dc_gain_db
let pair_peaking_db = pair_peak_db - pair_dc_gain_db
print peaking_db pair_peaking_db
.endc
.end
