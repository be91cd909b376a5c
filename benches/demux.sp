* Demux and divider testbench

* include
* The sign-off tool supplies the models and the cells.

* parameters
* Each sampler output is a pulse train of its own period and width in cycles, so a
* word bit taken from the wrong cycle, demux or position reads wrong.
* tdata is 25 ps over the 150 ps wanted because the clock drivers carry the heavier load.
.param period=1n edge=50p tclock=1n tdata=175p
.param solver_check=0
.csparam vhalf={vdd/2}
.csparam tclock={tclock}

* two kit inverters, as the bench's clock and sampler outputs
.subckt driver in out vdd vss size=1
Xn1 mid in vss vss sky130_fd_pr__nfet_01v8 W={size} L=0.15 nf=1 ad={0.29*size} as={0.29*size} pd={2*(size+0.29)} ps={2*(size+0.29)}
Xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 W={2*size} L=0.15 nf=1 ad={0.58*size} as={0.58*size} pd={2*(2*size+0.29)} ps={2*(2*size+0.29)}
Xn2 out mid vss vss sky130_fd_pr__nfet_01v8 W={2*size} L=0.15 nf=1 ad={0.58*size} as={0.58*size} pd={2*(2*size+0.29)} ps={2*(2*size+0.29)}
Xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W={4*size} L=0.15 nf=1 ad={1.16*size} as={1.16*size} pd={2*(4*size+0.29)} ps={2*(4*size+0.29)}
.ends driver

* logic input and wire on each word bit
.subckt word_load q0 q1 q2 q3
C0 q0 0 15f
C1 q1 0 15f
C2 q2 0 15f
C3 q3 0 15f
.ends word_load

* supplies, the cells alone on vdd
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* clk_d and clk_db, 50 ohm sources
Vclk clk_src 0 pulse(0 {vdd} {tclock} {edge} {edge} {period/2-edge} {period})
Vclkb clkb_src 0 pulse(0 {vdd} {tclock+period/2} {edge} {edge} {period/2-edge} {period})
Rclk clk_src clk_in 50
Rclkb clkb_src clkb_in 50
Xclk clk_in clk_d vbench 0 driver size=2
Xclkb clkb_in clk_db vbench 0 driver size=2
Cw_clk_d clk_d 0 40f
Cw_clk_db clk_db 0 40f

* sampler outputs, each changing tdata after its own clock
* period and width in cycles: data even 3 and 1, edge even 5 and 2, data odd 7 and 3, edge odd 11 and 5
Vde de_src 0 pulse(0 {vdd} {tclock+tdata} {edge} {edge} {1*period-edge} {3*period})
Vee ee_src 0 pulse(0 {vdd} {tclock+period/4+tdata} {edge} {edge} {2*period-edge} {5*period})
Vdo do_src 0 pulse(0 {vdd} {tclock+period/2+tdata} {edge} {edge} {3*period-edge} {7*period})
Veo eo_src 0 pulse(0 {vdd} {tclock+3*period/4+tdata} {edge} {edge} {5*period-edge} {11*period})
Rde de_src de_in 50
Ree ee_src ee_in 50
Rdo do_src do_in 50
Reo eo_src eo_in 50
Xde_drv de_in d_de vbench 0 driver size=0.5
Xee_drv ee_in d_ee vbench 0 driver size=0.5
Xdo_drv do_in d_do vbench 0 driver size=0.5
Xeo_drv eo_in d_eo vbench 0 driver size=0.5

* DUT, retiming on clk_db for data even and edge odd, on clk_d for the others
Xdiv clk_d clk500 clk250 clk250b clk125 ld vdd 0 clkdiv
Xde d_de clk_db clk_d ld q0de q1de q2de q3de vdd 0 demux4
Xee d_ee clk_d clk_d ld q0ee q1ee q2ee q3ee vdd 0 demux4
Xdo d_do clk_d clk_d ld q0do q1do q2do q3do vdd 0 demux4
Xeo d_eo clk_db clk_d ld q0eo q1eo q2eo q3eo vdd 0 demux4

* loads
Xlde q0de q1de q2de q3de word_load
Xlee q0ee q1ee q2ee q3ee word_load
Xldo q0do q1do q2do q3do word_load
Xleo q0eo q1eo q2eo q3eo word_load
Cw_clk250 clk250 0 70f
Cw_clk250b clk250b 0 70f
Cw_clk125 clk125 0 70f
Cw_clk500 clk500 0 20f
Cw_ld ld 0 20f

* solver
* KLU took the run at tt from 325 to 250 CPU s and left every word and the ld
* width unchanged. clk250_delay_ps moved from 445.6 to 449.9 ps, as it does
* with KLU alone, because the time steps here are set by the error control.
* solver_check=1 halves the step limit and takes each tolerance to a tenth.
* Against that check the 20 ps limit moved clk250_delay_ps by 1.7 ps at tt and
* 2.6 ps at ss_cold, and 40 ps moved it by 8.7 ps at ss_cold and the ld width
* by 6.8 ps at tt.
.param tighter={1+9*solver_check}
.options klu vntol={1e-4/tighter} abstol={1e-9/tighter} chgtol={1e-13/tighter}
.csparam tmax={20p/(1+solver_check)}

* measures
.control
set num_threads=1
tran 20p 76n 0 $&tmax
let failed = 0

* find the first load edge, the clk_d edge where ld is high
let tld = -1
meas tran tld when v(ld)=$&vhalf rise=1 td=6n > /dev/null
let tload = -1
meas tran tload when v(clk_d)=$&vhalf rise=1 td=$&tld > /dev/null
if tld lt 0 or tload lt 0
  let failed = 1
end
let load_cycle = floor((tload - tclock)/1n + 0.5)

* compare 16 words of each demux, read 2 ns after their load edge
* q0 of data even holds the bit sampled 5 cycles before the load edge, the others 6
compose periods values 3 5 7 11
compose widths values 1 2 3 5
compose lags values 5 6 6 6
let errors = 0
let checked = 0
let unit = 0
foreach name de ee do eo
  let word = 0
  while word lt 16
    let tcheck = tload + 2n + 4n*word
    let wrong = 0
    let bit = 0
    while bit lt 4
      let level = -100
      meas tran level find v(q$&bit$name) at=$&tcheck > /dev/null
      if level lt -50
        let failed = 1
      end
      let cycle = load_cycle + 4*word - lags[unit] + bit
      let expect = (cycle - periods[unit]*floor(cycle/periods[unit])) lt widths[unit]
      let unclear = abs(level - vhalf) lt 0.3*vhalf
      let got = level gt vhalf
      if unclear or (got ne expect)
        let wrong = 1
      end
      let bit = bit + 1
    end
    let errors = errors + wrong
    let checked = checked + 1
    let word = word + 1
  end
  let unit = unit + 1
end

* measure the ld pulse
let ldwidth = -1
meas tran ldwidth trig v(ld) val=$&vhalf rise=1 td=6n targ v(ld) val=$&vhalf fall=1 td=$&tld > /dev/null
if ldwidth lt 0
  let failed = 1
end

* time clk250 from the clk_d edge just before it
let t250 = -1
meas tran t250 when v(clk250)=$&vhalf rise=1 td=20n > /dev/null
let tfrom = t250 - 1n
let tedge = -1
meas tran tedge when v(clk_d)=$&vhalf rise=1 td=$&tfrom > /dev/null
if t250 lt 0 or tedge lt 0
  let failed = 1
end

* time the retimed bit against the first shift master's closing
* Data even and edge odd retime on clk_db, so only edge even and data odd race
* their own clk_d edge. The master closes when the later of ck_pos rising and
* ck_neg falling crosses half the supply. One rise and one fall of each.
let hold_ps = 1
let hold_count = 0
foreach way rise fall
  let tbit = -1
  let tpos = -1
  let tneg = -1
  meas tran tbit when v(xee.retime_late)=$&vhalf $way=1 td=20n > /dev/null
  let tfrom = tbit - 600p
  meas tran tpos when v(xee.ck_pos)=$&vhalf rise=1 td=$&tfrom > /dev/null
  meas tran tneg when v(xee.ck_neg)=$&vhalf fall=1 td=$&tfrom > /dev/null
  if tbit lt 0 or tpos lt 0 or tneg lt 0 or tpos gt tbit + 300p or tneg gt tbit + 300p
    let failed = 1
  else
    let margin = tbit - tpos
    if tneg gt tpos
      let margin = tbit - tneg
    end
    if hold_count eq 0 or margin lt hold_ps
      let hold_ps = margin
    end
    let hold_count = hold_count + 1
  end
  let tbit = -1
  let tpos = -1
  let tneg = -1
  meas tran tbit when v(xdo.retime_late)=$&vhalf $way=1 td=20n > /dev/null
  let tfrom = tbit - 600p
  meas tran tpos when v(xdo.ck_pos)=$&vhalf rise=1 td=$&tfrom > /dev/null
  meas tran tneg when v(xdo.ck_neg)=$&vhalf fall=1 td=$&tfrom > /dev/null
  if tbit lt 0 or tpos lt 0 or tneg lt 0 or tpos gt tbit + 300p or tneg gt tbit + 300p
    let failed = 1
  else
    let margin = tbit - tpos
    if tneg gt tpos
      let margin = tbit - tneg
    end
    if hold_count eq 0 or margin lt hold_ps
      let hold_ps = margin
    end
    let hold_count = hold_count + 1
  end
end

* time the divider's and the edge even demux's ck_pos on their ck_neg
let tneg = -1
let tpos = -1
let tnegd = -1
let tposd = -1
meas tran tneg when v(xdiv.ck_neg)=$&vhalf fall=1 td=30n > /dev/null
let tfrom = tneg - 200p
meas tran tpos when v(xdiv.ck_pos)=$&vhalf rise=1 td=$&tfrom > /dev/null
meas tran tnegd when v(xee.ck_neg)=$&vhalf fall=1 td=30n > /dev/null
let tfrom = tnegd - 200p
meas tran tposd when v(xee.ck_pos)=$&vhalf rise=1 td=$&tfrom > /dev/null
if tneg lt 0 or tpos lt 0 or tnegd lt 0 or tposd lt 0
  let failed = 1
end

* average the cells' supply over two 125 MHz cycles
let iavg = 1
meas tran iavg avg i(vdd) from=48n to=64n > /dev/null
if iavg gt 0
  let failed = 1
end

if failed
  echo "demux bench: a measure failed, no figures printed"
else
  let ld_high_ns = ldwidth*1e9
  let clk250_delay_ps = (t250 - tedge)*1e12
  let i_avg_ua = -iavg*1e6
  echo "word_errors = $&errors"
  echo "words_checked = $&checked"
  echo "ld_high_ns = $&ld_high_ns"
  echo "clk250_delay_ps = $&clk250_delay_ps"
  echo "i_avg_ua = $&i_avg_ua"
  let hold_margin_ps = hold_ps*1e12
  let div_skew_ps = (tpos - tneg)*1e12
  let demux_skew_ps = (tposd - tnegd)*1e12
  echo "hold_margin_ps = $&hold_margin_ps"
  echo "div_skew_ps = $&div_skew_ps"
  echo "demux_skew_ps = $&demux_skew_ps"
end
.endc

.end
