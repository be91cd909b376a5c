* Sampler offset testbench

* include
* The sign-off tool supplies the models, the mismatch seed and the cells.
.include ../cells/rx_afe.sp

* parameters
* rsrc stands for the CTLE's poly load, which drives the sampler inputs. vcm
* is replaced by the front end's output common mode before the ramps.
.param vcm=1.25 vcenter=0 vramp=0.06 tramp0=8n tramp1=38n tramp2=41n tramp3=71n tstop=74n
.param rsrc=500 period=1n
.param solver_check=0
.csparam supply={vdd}
.csparam tramp0={tramp0}
.csparam tramp1={tramp1}
.csparam tramp2={tramp2}
.csparam tramp3={tramp3}
.csparam period={period}
.csparam tstop={tstop}
.csparam step={40p/(1+solver_check)}

* supply
Vdd vdd 0 {vdd}

* differential ramp across vcenter, up by vramp and back down
* The ramp runs both ways because a decision left over from the previous cycle
* pulls the threshold toward it. The mean of the two thresholds cancels that memory.
Vinp inp_s 0 pwl(0 {vcm+vcenter/2-vramp/2} {tramp0} {vcm+vcenter/2-vramp/2} {tramp1} {vcm+vcenter/2+vramp/2} {tramp2} {vcm+vcenter/2+vramp/2} {tramp3} {vcm+vcenter/2-vramp/2} {tstop} {vcm+vcenter/2-vramp/2})
Vinn inn_s 0 pwl(0 {vcm-vcenter/2+vramp/2} {tramp0} {vcm-vcenter/2+vramp/2} {tramp1} {vcm-vcenter/2-vramp/2} {tramp2} {vcm-vcenter/2-vramp/2} {tramp3} {vcm-vcenter/2+vramp/2} {tstop} {vcm-vcenter/2+vramp/2})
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

* next stage, the inputs of a demux retiming on the opposite clock phase
* The demux's input pass gates and clock inverters stand in as 1 fF each. Against
* the whole demux4 as load, four mismatch samples at each of tt, ss_cold and
* ff_cold moved by under 0.05 mV, and a sample runs about nine times faster.
Cdm_q q 0 1f
Cdm_ck clk 0 1f
Cdm_ckin clk_b 0 1f
Cw_q q 0 8f

* front end, whose output common mode sets vcm
* The pads float on the termination's divider, as behind the lane's AC
* coupling. Its outputs drive nothing, so its own offset stays out of the
* figure and its mismatch moves only the common mode.
Xbias vdd 0 nb_ctle nb_pi rx_bias
Xafe padp padn slp sln nb_ctle vdd 0 rx_afe

* measures
* Output on a uniform 40 ps grid, so that the decisions can be read by index.
* The grid is also the step limit, and solver_check=1 halves it. Against 20 ps,
* five mismatch samples moved by at most 0.36 mV at tt and 0.32 mV at ss_cold,
* about one step of the fine ramp. An 80 ps grid moved one sample of five by
* 2 mV, a whole step of the coarse ramp, at each corner.
.option interp
.control
set num_threads=1

* take the common mode from the front end's operating point
op
let vcm_v = (v(slp) + v(sln)) / 2
echo "vcm_v = $&vcm_v"
alterparam vcm = $&vcm_v
reset

* Search twice, at 2 mV a cycle over 60 mV and then at 0.4 mV a cycle over
* 12 mV about the first result. With the coarse ramp alone every threshold
* fell on its 2 mV grid, and a sample whose threshold lay on a boundary of
* the grid moved by a whole step with any change of the solver settings.
repeat 2
  tran $&step $&tstop
  let vhalf = supply / 2

  * read the decision at the end of each cycle of both ramps
  let vdiff = v(inp) - v(inn)
  let tclk0 = -1
  meas tran tclk0 when v(clk)=$&vhalf rise=1

  * rising ramp: last cycle deciding 0 and first deciding 1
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

  * falling ramp: last cycle deciding 1 and first deciding 0
  let kfirst_down = ceil((tramp2 - tclk0) / period) + 2
  let klast_down = floor((tramp3 - tclk0) / period) - 2
  let first_zero = -1
  let last_one = -1
  let k = kfirst_down
  while k le klast_down
    let sample = floor((tclk0 + (k + 0.9) * period) / step + 0.5)
    if v(q)[sample] gt vhalf
      let last_one = k
    else
      if first_zero lt 0
        let first_zero = k
      end
    end
    let k = k + 1
  end

  * Take each threshold halfway across the mixed decisions. Near the threshold a
  * decision can still be metastable when the precharge starts, so mixed cycles
  * over up to 4.5 mV of input are allowed.
  let valid = (tclk0 gt 0) and (first_one gt kfirst) and (last_zero lt klast)
  let valid = valid and (first_zero gt kfirst_down) and (last_one lt klast_down)
  if valid
    let one_at = floor((tclk0 + first_one * period) / step + 0.5)
    let zero_at = floor((tclk0 + last_zero * period) / step + 0.5)
    let threshold_up = 500 * (vdiff[one_at] + vdiff[zero_at])
    let mixed_up = 1000 * abs(vdiff[one_at] - vdiff[zero_at])
    let one_at = floor((tclk0 + last_one * period) / step + 0.5)
    let zero_at = floor((tclk0 + first_zero * period) / step + 0.5)
    let threshold_down = 500 * (vdiff[one_at] + vdiff[zero_at])
    let mixed_down = 1000 * abs(vdiff[one_at] - vdiff[zero_at])
    let valid = (mixed_up lt 4.5) and (mixed_down lt 4.5)
  end
  if valid eq 0
    break
  end

  * center the fine ramp on the coarse thresholds
  let center = (threshold_up + threshold_down) / 2000
  alterparam vcenter = $&center
  alterparam vramp = 0.012
  reset
end

if valid
  let offset_mv = -(threshold_up + threshold_down) / 2
  let hysteresis_mv = threshold_up - threshold_down
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "sampler_offset: no clean change of decision within a ramp"
end
.endc

.end
