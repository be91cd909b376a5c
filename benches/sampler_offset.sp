* Sampler offset testbench

* include
* The sign-off tool supplies the models, the mismatch seed and the cells.

* parameters
* rsrc stands for the CTLE's poly load, which drives the sampler inputs.
.param vcm=1.25 vramp=0.05 tramp0=10n tramp1=110n tstop=120n
.param rsrc=500 period=1n
.csparam supply={vdd}
.csparam tramp0={tramp0}
.csparam tramp1={tramp1}
.csparam period={period}
.csparam tstop={tstop}

* supply
Vdd vdd 0 {vdd}

* differential ramp of -vramp to +vramp, 1 mV a cycle
Vinp inp_s 0 pwl(0 {vcm-vramp/2} {tramp0} {vcm-vramp/2} {tramp1} {vcm+vramp/2} {tstop} {vcm+vramp/2})
Vinn inn_s 0 pwl(0 {vcm+vramp/2} {tramp0} {vcm+vramp/2} {tramp1} {vcm-vramp/2} {tstop} {vcm-vramp/2})
Rsrcp inp_s inp {rsrc}
Rsrcn inn_s inn {rsrc}
Cw_inp inp 0 20f
Cw_inn inn 0 20f

* 1 GHz clock, 50 ohm source, two kit inverters shape the edges
Vclk clk_s 0 pulse(0 {vdd} 0.3n 100p 100p {period/2-100p} {period})
Rclk clk_s clk_a 50
Xcan clk_b clk_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcap clk_b clk_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xcbn clk clk_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xcbp clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Cw_clk clk 0 5f

* DUT
Xsa inp inn clk outp outn vdd 0 strongarm
Xsr outp outn q qb vdd 0 sr_latch
Cw_outp outp 0 3f
Cw_outn outn 0 3f

* next stage, a demux retiming on the opposite clock phase as for the data even slice
Xdm q clk_b clk 0 d0 d1 d2 d3 vdd 0 demux4
Cw_q q 0 8f

* measures
* Output on a uniform 20 ps grid, so that the decisions can be read by index.
.option interp
.control
set num_threads=1
let step = 20e-12
tran $&step $&tstop

* read the decision at the end of each cycle of the ramp
let vhalf = supply / 2
let vdiff = v(inp) - v(inn)
let tclk0 = -1
meas tran tclk0 when v(clk)=$&vhalf rise=1
let kfirst = ceil((tramp0 - tclk0) / period) + 2
let klast = floor((tramp1 - tclk0) / period) - 2
let first_one = -1
let last_zero = -1
let k = kfirst
while k le klast
  let sample = floor((tclk0 + (k + 0.9) * period) / step + 0.5)
  if v(q)[sample] gt vhalf
    if first_one lt 0
      let first_one = k
    end
  else
    let last_zero = k
  end
  let k = k + 1
end

* Take the threshold halfway across the mixed decisions. Near the threshold a decision
* can still be metastable when the precharge starts, so a few mixed cycles are allowed.
let valid = (tclk0 gt 0) and (first_one gt kfirst) and (last_zero lt klast) and (last_zero - first_one lt 3)
if valid
  let one_at = floor((tclk0 + first_one * period) / step + 0.5)
  let zero_at = floor((tclk0 + last_zero * period) / step + 0.5)
  let offset_mv = -500 * (vdiff[one_at] + vdiff[zero_at])
  echo "offset_mv = $&offset_mv"
else
  echo "sampler_offset: no clean change of decision within the ramp"
end
.endc

.end
