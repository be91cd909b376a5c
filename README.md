# boreal-edge

boreal-edge is a 2 Gb/s NRZ receiver slice for a processor's host link, on SKY130 at 1.8 V ±5 % from -40 to 125 °C. A half-rate bang-bang clock and data recovery loop places four StrongARM samplers with two current-mode phase interpolators. The data path is hand-written SPICE on the kit's devices. The design is built for latency, from pad to word and around the loop.

```
 bench TX: PRBS7, 800 mVppd, 2 x 50 ohm, 80 ps (20-80 %), zero differential until the pattern starts
   -> 200 fF pads -> AC coupling (1 us) -> coupled RLGC trace, 14.25 dB at 1 GHz
 padp/padn -> rx_term -> ctle_stage -> ctle_stage -> slp/sln
                                                        |
        +----------------+----------------+-------------+----------------+
    strongarm clk_d   strongarm clk_e   strongarm clk_db   strongarm clk_eb
    sr_latch          sr_latch          sr_latch           sr_latch
    demux4            demux4            demux4             demux4
    (data even)       (edge even)       (data odd)         (edge odd)
        |  8 data + 8 edge bits, loaded on the clk_d edge that ld marks
        v
 bench 1 GHz I/Q -> clkbuf x4 -> pi (data) -> c2mos -> clk_d, clk_db -> clkdiv -> clk500, clk250, clk125, ld
                             -> pi (edge) -> c2mos -> clk_e, clk_eb
 rx_bias -> nb_ctle (CTLE tails), nb_pi (interpolator tails)
```

## Results

The figures below come from one `signoff run signoff/lane.toml` of the schematic at the four corners (bench named in each row). None is from the model except where the row says so, and none is from an extracted layout.

| Row (limit) | Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| PRBS7 bit errors (0) | lane | 0 | 0 | 0 | 0 |
| PRBS7 bits checked (at least 254) | lane | 260 | 260 | 260 | 260 |
| Edge errors between equal bits (0) | lane | 0 | 0 | 0 | 0 |
| Edge samples checked (at least 120) | lane | 130 | 130 | 130 | 130 |
| Eye height at the data instants, mVppd (at least 120) | lane | 465 | 644 | 595 | 359 |
| Eye width, ps | lane | 460 | 444 | 449 | 459 |
| Eye width of the model's superposed PRBS7 eye, ps | lane (model) | 462 | 445 | 452 | 462 |
| Model against transistor eye width, % (at most 20) | lane | 0.40 | 0.36 | 0.62 | 0.75 |
| Data instant from the eye's highest point, ps | lane | 75 | -85 | 45 | -25 |
| Mean slicer-input differential, mV | lane | 3.4 | 4.0 | 3.6 | 3.2 |
| Energy of the analog lane, pJ/bit (at most 28 at tt) | lane | 10.3 | 8.5 | 8.7 | 12.3 |
| Pad to 4-bit demux word, ns | lane | 5.97 | 6.19 | 6.15 | 5.90 |
| Data and edge codes placed | lane | 30, 6 | 9, 17 | 26, 2 | 19, 27 |
| Interpolator monotonic over 32 codes | pi | yes | yes | yes | yes |
| Interpolator INL, degrees (at most 20) | pi | 0.76 | 2.05 | 1.53 | 4.13 |
| Largest interpolator step, ps (at most 50) | pi | 34.1 | 38.1 | 33.8 | 39.8 |
| Narrowest clock pulse while the code steps, ps (at least 400) | pi_step | 446 | 423 | 419 | 464 |
| Divider slips while the code steps (0) | pi_step | 0 | 0 | 0 | 0 |
| Sampler offset at 3 sigma, 30 mismatch samples, mV (at most 30) | sampler_offset | 22.3 | | | |
| Trace loss at 1 GHz, pads excluded, dB (14.0 to 14.5) | channel | 14.25 | | | |
| Channel pulse against the inverse FFT of S21, % (at most 5) | channel | 0.002 | | | |
| Pad capacitance, fF (at least 200) | term | 224 | 241 | 234 | 206 |
| Termination, ohm (45 to 55, stretch) | term | 49.9 | 59.0 | 55.4 | 42.1 |

The schematic is simulated with kit devices, junction areas and estimated wire loads as named capacitors. The lane checks 260 bits at each corner, and ngspice's devices are noiseless in transient, so these runs prove no low error rate. The model and loop rows (jitter tolerance, spread-spectrum tracking, lock time), the latency from pad to 16-bit word, and the logic and its flow are not built yet and stand in `signoff/pending`.

The lane bench places the interpolator codes itself until the logic exists. It simulates the pulse through pads, trace and front end, the clock path for all 32 codes, and the sampler's aperture at the corner. It then puts the data sampler half a UI from the median crossing of the PRBS7 eye built from that pulse, as the bang-bang loop would, and the edge interpolator 8 codes after it.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the design machines. The project needs it and does not contain it. `signoff run signoff/lane.toml` runs every bench at the corners tt, ss_hot, ss_cold and ff_cold and holds each figure to the specification's limits, which are locked in `signoff/lane.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows not met yet, cells and parts not built yet, and faults not written yet, each with its best figure or its reason.

## Use

You need ngspice (45), the SKY130 kit under `$PDK_ROOT`, `signoff`, GNU make and Python 3 with numpy, matplotlib and pytest (`.ci/run` installs the Python packages).

| Command | What it does |
|---|---|
| `make lane` | Runs the whole transistor lane at tt: block simulations for the placement, the PRBS7 run and the comparison. It prints the errors, the bits checked, the eye and the energy, and writes `doc/img/eye_tt.png`. `make lane CORNER=ss_hot` runs another corner. |
| `make test` | Runs the unit tests, then `signoff run signoff/lane.toml` whole. This is what CI runs. |
| `make BENCH` | Runs one bench at tt through `signoff sim` (channel, term, sampler_offset, sampler_timing, pi, pi_step, demux, ctle_ac, afe_pulse). |
| `make plots` | Redraws the channel-loss plot. |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One leaf block a file (rx_term, rx_bias, ctle_stage, strongarm, sr_latch, demux4, clkdiv, clkbuf, pi, c2mos) and the hierarchy files rx_afe, rx_clocks, rx_slice and rx_lane, which only instantiate leaves. |
| `benches/` | ngspice decks, one a bench, and the command benches (lane, channel, pi, pi_step). |
| `channel/` | The board-trace model, its generator and its analysis. |
| `boreal/` | Python: PRBS7, bench TX waveforms, waveform reading, the lane's measurements, the clock-path sweep and the first-cut placement. |
| `signoff/` | The sign-off configuration, the locked limits and the pending list. |
| `doc/` | The design review, the design failures and the plots. |
| `tests/` | Unit tests of the Python code. |
