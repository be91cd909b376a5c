* Sampler timing testbench

* include
* The sign-off tool supplies the models and the cells.

* parameters
* tdel places the input step against the clock edge at tedge (positive is later).
* With search=0 the deck runs that one step and prints its decision, for a script
* that does the search itself. rsrc stands for the CTLE's poly load. A vsmall
* above 0 adds one run that times the decision at that input, for sweeps. With
* current=0 the search skips the supply current run, for a script that reads
* the aperture alone.
.param vcm=1.25 vstep=0.02 vtoggle=0 tdel=0 search=1 vsmall=0 current=1
.param rsrc=500 period=1n tedge=1.35n tbuf=50p
.csparam supply={vdd}
.csparam tdel={tdel}
.csparam search={search}
.csparam vsmall={vsmall}
.csparam current={current}
.csparam period={period}
.csparam tedge={tedge}

* supplies, the DUT on its own
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}

* step of -vstep to +vstep, and a toggle of +-vtoggle each cycle for the current
Vsp inp_t 0 pwl(0 {vcm-vstep/2} {tedge+tbuf+tdel-10p} {vcm-vstep/2} {tedge+tbuf+tdel+10p} {vcm+vstep/2})
Vsn inn_t 0 pwl(0 {vcm+vstep/2} {tedge+tbuf+tdel-10p} {vcm+vstep/2} {tedge+tbuf+tdel+10p} {vcm-vstep/2})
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

* measures
.control
set num_threads=1
let vhalf = supply / 2
let window = tedge - 0.3 * period
let lo = -200e-12
let hi = 200e-12
let runs = 1
if search
  let runs = 11
end

* Make the results before the first run. A vector made after a tran belongs to
* that run's plot and is lost at the next reset.
let count = 0
let valid = 1
let trial = tdel
let decision = 0
let x = 0
let xlo = 0
let xhi = 0
let clk_to_q_ps = 0
let early = lo
let tsmall = -1

* decide once at tdel, or bisect between an early step (one) and a late step (zero)
repeat $&runs
  if search
    let trial = (lo + hi) / 2
    if count lt 2
      let trial = lo + count * (hi - lo)
    end
    alterparam tdel = $&trial
    reset
  end
  tran 5p 2.4n
  let tclk = -1
  let tin = -1
  let vdiff = v(inp) - v(inn)
  meas tran tclk when v(clk)=$&vhalf rise=1 from=$&window
  meas tran tin when vdiff=0 cross=1 from=$&window
  let tbefore = tclk - 0.1 * period
  let tafter = tclk + 0.9 * period
  meas tran qbefore find v(q) at=$&tbefore
  meas tran qafter find v(q) at=$&tafter
  let valid = valid and (tclk gt 0) and (tin gt 0) and (qbefore lt vhalf)
  let decision = qafter gt vhalf
  let x = tin - tclk
  if count lt 0.5
    let xlo = x
    let valid = valid and decision
    if search
      meas tran tq when v(q)=$&vhalf rise=1 from=$&tclk
      let clk_to_q_ps = 1e12 * (tq - tclk)
    end
  end
  if (count gt 0.5) and (count lt 1.5)
    let xhi = x
    let valid = valid and not decision
  end
  if count gt 1.5
    if decision
      let lo = trial
      let xlo = x
    else
      let hi = trial
      let xhi = x
    end
  end
  let count = count + 1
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

* print the aperture of the search
if search
  if valid and (hi - lo lt 1e-12)
    let aperture_ps = 1e12 * (xlo + xhi) / 2
    echo "aperture_ps = $&aperture_ps"
    echo "clk_to_q_ps = $&clk_to_q_ps"
  else
    echo "sampler_timing: the decision did not change once inside the search window"
  end
end

* average DUT supply current over four cycles of toggling decisions
if search and current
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
