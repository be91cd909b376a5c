* Sampler timing testbench

* include
* The sign-off tool supplies the models and the cells.
.include ../cells/rx_afe.sp

* parameters
* tdel places the input step against the clock edge at tedge (positive is later).
* The differential step runs from -2 share vstep to +2 (1 - share) vstep, so
* the decision flips where the part of the sampling function after the step
* equals share. The search finds the aperture at share 0.5, and the window
* (the time the input must hold) between the 90 % and 10 % points. The window
* includes the step's 20 ps ramp and the source's RC. With search=0 the deck
* runs one step and prints its decision, for a script that does the search
* itself. rsrc stands for the CTLE's poly load. vcm is replaced by the front
* end's output common mode before the first transient. A vsmall above 0 adds
* one run that times the decision at that input, for sweeps. With current=0
* the search skips the supply current run, for a script that reads the
* aperture alone.
.param vcm=1.25 vstep=0.02 share=0.5 vtoggle=0 tdel=0 search=1 vsmall=0 current=1
.param rsrc=500 period=1n tedge=1.35n tbuf=50p
.csparam supply={vdd}
.csparam vstep={vstep}
.csparam share_given={share}
.csparam tdel={tdel}
.csparam search={search}
.csparam vsmall={vsmall}
.csparam current={current}
.csparam period={period}
.csparam tedge={tedge}

* supplies, the DUT on its own
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}

* step, and a toggle of +-vtoggle each cycle for the current
Vsp inp_t 0 pwl(0 {vcm-share*vstep} {tedge+tbuf+tdel-10p} {vcm-share*vstep} {tedge+tbuf+tdel+10p} {vcm+(1-share)*vstep})
Vsn inn_t 0 pwl(0 {vcm+share*vstep} {tedge+tbuf+tdel-10p} {vcm+share*vstep} {tedge+tbuf+tdel+10p} {vcm-(1-share)*vstep})
Vtp inp_s inp_t pulse({-vtoggle/2} {vtoggle/2} 0.8n 20p 20p {period-20p} {2*period})
Vtn inn_s inn_t pulse({vtoggle/2} {-vtoggle/2} 0.8n 20p 20p {period-20p} {2*period})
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
Xsa inp inn clk outp outn vdut 0 strongarm
Xsr outp outn q qb vdut 0 sr_latch
Cw_outp outp 0 3f
Cw_outn outn 0 3f

* next stage, a demux retiming on the opposite clock phase as for the data even slice
Xdm q clk_b clk 0 d0 d1 d2 d3 vdd 0 demux4
Cw_q q 0 8f

* front end, whose output common mode sets vcm
* The pads float on the termination's divider, as behind the lane's AC
* coupling. It runs from vdd, so the DUT's supply current leaves it out.
Xbias vdd 0 nb_ctle nb_pi rx_bias
Xafe padp padn slp sln nb_ctle vdd 0 rx_afe

* measures
.control
set num_threads=1
let vhalf = supply / 2
let window = tedge - 0.3 * period
let span = 30e-12
let resolution = 2e-12
let passes = 1
if search
  let passes = 3
end

* Make the results before the first run. A vector made after a tran belongs to
* that run's plot and is lost at the next reset.
let pass = 0
let runs = 1
let count = 0
let more = 1
let valid = 1
let share = share_given
let lo = -200e-12
let hi = 200e-12
let lo_half = 0
let hi_half = 0
let trial = tdel
let decision = 0
let vmid = 0
let verifying = 0
let walks = 0
let x = 0
let xlo = 0
let xhi = 0
let xlo_half = 0
let xhi_half = 0
let x_half = 0
let x_early = 0
let x_late = 0
let clk_to_q_ps = 0
let early = lo
let tsmall = -1

* take the common mode from the front end's operating point
op
let vcm_v = (v(slp) + v(sln)) / 2
echo "vcm_v = $&vcm_v"
alterparam vcm = $&vcm_v
reset

* Pass 0 bisects the aperture at share 0.5 between an early step (one) and a
* late step (zero), 11 runs to within 1 ps. Pass 1 (share 0.9) and pass 2
* (share 0.1) start from its bracket, whose near end decides the same way for
* them. Each first tries a far end span beyond it and walks on by a span
* while the far end decides as the near one, then bisects to within 2 ps.
while pass lt passes
  let count = 0
  let more = 1
  let walks = 0
  if search
    let runs = 11
    let share = 0.5
  end
  if pass eq 1
    let share = 0.9
    let lo = lo_half - span
    let hi = hi_half
    let xhi = xhi_half
  end
  if pass eq 2
    let share = 0.1
    let lo = lo_half
    let hi = hi_half + span
    let xlo = xlo_half
  end
  let verifying = pass gt 0
  let vmid = vstep * (1 - 2 * share)
  alterparam share = $&share

  * decide once at tdel, or search
  * A repeat count inside a loop is read once, before the loop runs, so the
  * runs go by a while.
  while more
    if search
      let trial = (lo + hi) / 2
      if (pass eq 0) and (count lt 2)
        let trial = lo + count * (hi - lo)
      end
      if verifying and (pass eq 1)
        let trial = lo
      end
      if verifying and (pass eq 2)
        let trial = hi
      end
      alterparam tdel = $&trial
      reset
    end
    tran 5p 2.4n
    let tclk = -1
    let tin = -1
    let vdiff = v(inp) - v(inn)
    meas tran tclk when v(clk)=$&vhalf rise=1 from=$&window
    meas tran tin when vdiff=$&vmid cross=1 from=$&window
    let tbefore = tclk - 0.1 * period
    let tafter = tclk + 0.9 * period
    meas tran qbefore find v(q) at=$&tbefore
    meas tran qafter find v(q) at=$&tafter
    let valid = valid and (tclk gt 0) and (tin gt 0) and (qbefore lt vhalf)
    let decision = qafter gt vhalf
    let x = tin - tclk

    * the ends of pass 0
    if (pass eq 0) and (count lt 0.5)
      let xlo = x
      let valid = valid and decision
    end
    if (pass eq 0) and (count lt 0.5) and search
      meas tran tq when v(q)=$&vhalf rise=1 from=$&tclk
      let clk_to_q_ps = 1e12 * (tq - tclk)
    end
    if (pass eq 0) and (count gt 0.5) and (count lt 1.5)
      let xhi = x
      let valid = valid and not decision
    end

    * the far end of pass 1 or 2, kept or walked on
    let bisecting = ((pass eq 0) and (count gt 1.5)) or ((pass gt 0) and not verifying)
    if verifying and (pass eq 1)
      if decision
        let xlo = x
        let verifying = 0
      else
        let hi = lo
        let xhi = x
        let lo = lo - span
        let walks = walks + 1
      end
    end
    if verifying and (pass eq 2)
      if decision
        let lo = hi
        let xlo = x
        let hi = hi + span
        let walks = walks + 1
      else
        let xhi = x
        let verifying = 0
      end
    end

    * halve the bracket
    if bisecting
      if decision
        let lo = trial
        let xlo = x
      else
        let hi = trial
        let xhi = x
      end
    end
    let count = count + 1
    let more = (search and (count lt runs)) and (pass eq 0)
    if pass gt 0
      let more = (verifying or (hi - lo ge resolution)) and (walks lt 4) and valid
    end
  end

  * keep each pass's result
  if pass eq 0
    let valid = valid and (hi - lo lt 1e-12)
    let lo_half = lo
    let hi_half = hi
    let xlo_half = xlo
    let xhi_half = xhi
    let x_half = (xlo + xhi) / 2
  end
  if pass eq 1
    let valid = valid and not verifying
    let x_early = (xlo + xhi) / 2
  end
  if pass eq 2
    let valid = valid and not verifying
    let x_late = (xlo + xhi) / 2
  end
  let pass = pass + 1
end

* print the one decision for a script
if not search
  let tdel_ps = 1e12 * x
  if (tclk gt 0) and (tin gt 0) and (qbefore lt vhalf)
    echo "decision = $&decision"
    echo "tdel_ps = $&tdel_ps"
  else
    echo "sampler_timing: no clock edge, input crossing or clean start"
  end
end

* print the aperture and its window
if search
  if valid and (x_late gt x_early)
    let aperture_ps = 1e12 * x_half
    let aperture_window_ps = 1e12 * (x_late - x_early)
    echo "aperture_ps = $&aperture_ps"
    echo "aperture_window_ps = $&aperture_window_ps"
    echo "clk_to_q_ps = $&clk_to_q_ps"
  else
    echo "sampler_timing: the decision did not change once inside the search window"
  end
end

* average DUT supply current over four cycles of toggling decisions
if search and current
  alterparam share = 0.5
  alterparam vstep = 0
  alterparam vtoggle = 0.02
  reset
  tran 5p 6n
  meas tran iavg avg i(Vdut) from=1.8n to=5.8n
  let i_avg_ua = -1e6 * iavg
  echo "i_avg_ua = $&i_avg_ua"
end

* clock to q at a small input that steps well before the edge
if vsmall gt 0
  alterparam share = 0.5
  alterparam vstep = $&vsmall
  alterparam vtoggle = 0
  alterparam tdel = $&early
  reset
  tran 5p 2.4n
  let tclk = -1
  let qbefore = 2
  let qafter = 0
  meas tran tclk when v(clk)=$&vhalf rise=1 from=$&window
  let tbefore = tclk - 0.1 * period
  let tafter = tclk + 0.9 * period
  meas tran qbefore find v(q) at=$&tbefore
  meas tran qafter find v(q) at=$&tafter
  if (tclk gt 0) and (qbefore lt vhalf) and (qafter gt vhalf)
    meas tran tsmall when v(q)=$&vhalf rise=1 from=$&tclk
    let decision_ps = 1e12 * (tsmall - tclk)
    let vsmall_mv = 1e3 * vsmall
    echo "vsmall_mv = $&vsmall_mv"
    echo "decision_ps = $&decision_ps"
  else
    echo "sampler_timing: no clean decision at the small input"
  end
end
.endc

.end
