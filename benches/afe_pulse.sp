* Front-end pulse response testbench

* include
* The sign-off tool supplies the models and the cells.
.include ../cells/rx_afe.sp
.include ../channel/trace.sp

* parameters
* The pulse is one 500 ps bit of 800 mVppd into 100 ohm, launched after a flat zero differential.
* Edges are linear ramps of 133 ps, which is 80 ps from 20 to 80 %.
.param ui=500p tedge=133.3p tlaunch=1n tstop=40n vtx=0.8 cac=10n
.csparam ui={ui}
.csparam tedge={tedge}
.csparam tlaunch={tlaunch}
.csparam tstop={tstop}

* supplies
Vdd vdd 0 {vdd}

* bench TX, 50 ohm each side, 200 fF pads, AC coupling of 0.5 us with the 100 ohm
Vtxp txsp 0 pwl(0 0 {tlaunch} 0 {tlaunch+tedge} {vtx} {tlaunch+ui} {vtx} {tlaunch+ui+tedge} 0)
Vtxn txsn 0 pwl(0 0 {tlaunch} 0 {tlaunch+tedge} {-vtx} {tlaunch+ui} {-vtx} {tlaunch+ui+tedge} 0)
Rtxp txsp txp 50
Rtxn txsn txn 50
Cpad_txp txp 0 200f
Cpad_txn txn 0 200f
Cacp txp chp {cac}
Cacn txn chn {cac}

* channel
Xch chp chn padp padn trace

* DUT
Xbias vdd 0 nb_ctle nb_pi rx_bias
Xafe padp padn slp sln nb_ctle vdd 0 rx_afe
Cw_slp slp 0 20f
Cw_sln sln 0 20f

* samplers held in precharge
Vclk clk 0 0
Xsa0 slp sln clk sa0p sa0n vdd 0 strongarm
Xsa1 slp sln clk sa1p sa1n vdd 0 strongarm
Xsa2 slp sln clk sa2p sa2n vdd 0 strongarm
Xsa3 slp sln clk sa3p sa3n vdd 0 strongarm

* solver
* KLU took the run at tt from 17 to 14 CPU s and moved no figure.
.options klu

* measures
.control
set num_threads=1
tran 5p $&tstop
linearize v(slp) v(sln)

* take the slicer differential less its level before launch
let step = time[1] - time[0]
let nui = floor(ui / step + 0.5)
let npts = length(time)
let nlaunch = floor((tlaunch + tedge / 2) / step + 0.5)
let d = v(slp) - v(sln)
let d = d - mean(d[nlaunch - 100, nlaunch - 1])

* find the peak
let ipk = nlaunch
let i = nlaunch
while i < npts
  if d[i] > d[ipk]
    let ipk = i
  end
  let i = i + 1
end

* check that the run covers 3 UI before the peak and 31 after it
if ipk + 31 * nui >= npts
  echo Error: the run ends before the pulse tail, raise tstop
  quit 1
end
if ipk < 4 * nui
  echo Error: the pulse peak comes too early for three pre-cursors
  quit 1
end
let pulse_peak_mv = 1000 * d[ipk]
let pulse_peak_ns = 1e9 * (ipk - nlaunch) * step
let pre1_mv = 1000 * d[ipk - nui]
let post1_mv = 1000 * d[ipk + nui]
let post2_mv = 1000 * d[ipk + 2 * nui]

* sum the peak-distortion eye at each phase of the UI around the peak
let eye = vector(nui)
let j = 0
while j < nui
  let c = ipk + j - floor(nui / 2)
  let isi = 0
  let k = -3
  while k <= 30
    if k <> 0
      let isi = isi + abs(d[c + k * nui])
    end
    let k = k + 1
  end
  let eye[j] = d[c] - isi
  let j = j + 1
end
* pick the best phase
let best = 0
let j = 1
while j < nui
  if eye[j] > eye[best]
    let best = j
  end
  let j = j + 1
end
let pda_eye_mv = 1000 * eye[best]
let pda_phase_ps = 1e12 * (best - floor(nui / 2)) * step

* find the middle of the open phases and the eye 100 ps either side of it
let lo = best
let hi = best
let k = 0
while k < nui
  if lo > 0
    if eye[lo - 1] > 0
      let lo = lo - 1
    end
  end
  if hi < nui - 1
    if eye[hi + 1] > 0
      let hi = hi + 1
    end
  end
  let k = k + 1
end
let mid = floor((lo + hi) / 2)
let n100 = floor(100p / step + 0.5)
let pda_width_ps = 1e12 * (hi - lo) * step
let pda_mid_mv = 1000 * eye[mid]
let pda_mid_100ps_mv = 1000 * min(eye[max(mid - n100, 0)], eye[min(mid + n100, nui - 1)])

* report
print pulse_peak_mv pulse_peak_ns pre1_mv post1_mv post2_mv pda_eye_mv
print pda_phase_ps pda_width_ps pda_mid_mv pda_mid_100ps_mv
.endc
.end
