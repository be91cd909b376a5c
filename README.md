# boreal-edge

boreal-edge is a 2 Gb/s NRZ receiver slice for a processor's host link, on SKY130 at 1.8 V ±5 % from -40 to 125 °C. A half-rate bang-bang clock and data recovery loop places four StrongARM samplers with two current-mode phase interpolators. The data path is hand-written SPICE on the kit's devices, the loop is synthesisable SystemVerilog, and a Python model carries the link budget and the loop. The design is built for latency, from pad to word and around the loop.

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
 rx_logic: half-word counts (clk250) -> vote, loop filter, control sets (clk125) -> word[15:0]
        |  data and edge interpolator control sets                          ^ clk250, clk125
        v                                                                   |
 bench 1 GHz I/Q -> clkbuf x4 -> pi (data) -> c2mos -> clk_d, clk_db -> clkdiv -> clk500, clk250, clk125, ld
                             -> pi (edge) -> c2mos -> clk_e, clk_eb
 rx_bias -> nb_ctle (CTLE tails), nb_pi (interpolator tails)
```

The loop votes on each 8-bit half-word as it enters the logic and decodes the three possible next control sets ahead of the vote, so the vote only selects one. The logic's ports, bit order, loop arithmetic and registers are described in `doc/logic.rst`.

## Results

The figures below come from one run of `.ci/run` on a clean clone (`signoff run signoff/lane.toml`, all four corners, 160.2 CPU minutes and 24 minutes on 8 cores; two earlier runs of the same benches with other jobs on the machine took 173.2 and 178.7 CPU minutes). Transistor rows are from the schematic, with kit devices, junction areas and estimated wire loads; model rows come from the Python model built at each corner from that run's own block simulations; logic rows come from the RTL in Icarus. Nothing is from an extracted layout yet.

### Lane (transistors, bench lane)

| Row (limit) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| PRBS7 bit errors (0) | 0 | 0 | 0 | 0 |
| PRBS7 bits checked (at least 254) | 256 | 256 | 256 | 256 |
| Edge errors between equal bits (0) | 0 | 0 | 0 | 0 |
| Edge samples checked (at least 120) | 127 | 127 | 127 | 127 |
| Eye height at the data instants, mVppd (at least 120) | 466.6 | 647.4 | 604.4 | 361.7 |
| Eye width, ps | 459.6 | 439.6 | 447.0 | 455.5 |
| Eye width of the model's superposed PRBS7 eye, ps (model) | 462.6 | 445.3 | 452.4 | 461.1 |
| Model against transistor eye width, % (at most 20) | 0.65 | 1.29 | 1.20 | 1.24 |
| Data instant from the eye's highest point, ps | 75 | -70 | 55 | -30 |
| Mean slicer-input differential, mV | 4.2 | 5.3 | 5.1 | 3.5 |
| Energy of the analog lane, pJ/bit (at most 28 at tt) | 10.29 | 8.56 | 8.70 | 12.28 |
| Pad to 4-bit demux word, ns | 5.99 | 6.13 | 6.12 | 5.91 |
| Pad to the clk250 edge that takes the word, ns | 8.05 | 8.22 | 8.20 | 7.96 |
| Pad to 16-bit word, ns (at most 40), with the logic's 4.00 ns from the lock run | 12.05 | 12.22 | 12.20 | 11.96 |
| Data and edge codes held by the logic in lock | 30, 6 | 25, 1 | 26, 2 | 3, 11 |
| Codes the data code dithered over in lock | 29 to 0 | 24 to 27 | 25 to 27 | 2 to 4 |
| First-cut placement's data code (same instants modulo 16) | 14 | 9 | 26 | 19 |
| CPU seconds of the lane transient a bit | 1.92 | 1.77 | 1.93 | 2.58 |

The lane's codes come from the logic. At each corner the lane bench builds the model from its own block simulations (pulse through pads, trace and front end, the clock path at all 32 codes, a timing run of the divider and demux, the sampler aperture and two `.noise` runs), trains rx_logic on it in Icarus from reset with the transmitter's phase of the transistor lane, and runs the transistor lane with the data code that the logic holds most often in lock and that code plus 8 for the edge. The first-cut placement is printed beside it as a cross-check. The lane checks 256 bits at each corner, and ngspice's devices are noiseless in transient, so these runs prove no low error rate.

### Model (bench model)

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Jitter tolerance at 1 MHz for a BER estimate of 1e-12, UIpp (at least 1) | 1.656 | 1.625 | 1.625 | 1.594 |
| Residual ISI, statistical eye at 1e-12, ps pp | 46.1 | 63.4 | 50.1 | 56.1 |
| Loop tracking error at 1 UIpp and 1 MHz, ps pp | 151.4 | 175.1 | 171.4 | 164.2 |
| Edge-to-data spacing error, ps pp | 0.9 | 0.3 | 1.6 | 0.5 |
| Edge samplers' offset over the crossing slope, ps pp | 18.5 | 15.1 | 13.4 | 25.2 |
| Duty-cycle distortion, ps pp | 11.1 | 14.5 | 14.5 | 9.1 |
| Sampler aperture, ps | 29.9 | 38.5 | 32.8 | 23.7 |
| Random jitter, ps rms | 0.45 | 0.55 | 0.43 | 0.47 |
| TJ = DJ + 14.07 RJrms, ps | 264.2 | 314.7 | 289.8 | 285.3 |
| Margin to 500 ps | 235.8 | 185.3 | 210.2 | 214.7 |
| Peak-distortion eye, mVppd and ps | 452.9, 453.2 | 616.9, 436.4 | 564.5, 447.2 | 334.9, 444.9 |
| Statistical eye width at 1e-12, ps | 430.5 | 416.7 | 430.7 | 414.0 |
| Slicer noise from `.noise`, mV rms | 0.94 | 1.08 | 0.94 | 0.79 |
| Clock jitter from `.noise` over the slope, ps rms | 0.34 | 0.48 | 0.37 | 0.33 |
| Lock time, worst of 32 start phases, us (stretch, at most 4) | 1.172 | 1.181 | 1.181 | 1.164 |
| BER estimate while tracking a 0.5 % down-spread, log10 (stretch, at most -12) | -40 | -40 | -40 | -40 |

Every BER estimate assumes the slicer noise and clock jitter of its corner as listed, a sampler offset of 30 mV at 3 sigma on its worse side (the specification's limit, not measured in the same run), and random data with the corner's ISI. -40 is the floor that the estimate prints.

### Clock path, sampler and pads

| Row (limit) | Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Interpolator monotonic over 32 codes | pi | yes | yes | yes | yes |
| Interpolator INL, degrees (at most 20) | pi | 0.71 | 2.07 | 1.64 | 4.11 |
| Largest interpolator step, ps (at most 50) | pi | 34.1 | 38.0 | 34.3 | 39.8 |
| Narrowest clock pulse while the code steps, ps (at least 400) | pi_step | 441 | 425 | 421 | 464 |
| Divider slips while the code steps (0) | pi_step | 0 | 0 | 0 | 0 |
| Sampler offset at 3 sigma, 30 mismatch samples, mV (at most 30) | sampler_offset | 22.7 | | | |
| Trace loss at 1 GHz, pads excluded, dB (14.0 to 14.5) | channel | 14.25 | | | |
| Channel pulse against the inverse FFT of S21, % (at most 5) | channel | 0.002 | | | |
| Pad capacitance, fF (at least 200) | term | 224 | 241 | 234 | 206 |
| Termination, ohm (45 to 55, stretch) | term | 49.9 | 59.0 | 55.4 | 42.1 |

### Logic (bench logic, RTL in Icarus)

| Row (limit) | Figure |
|---|---|
| Failed cases (0) | 0 |
| Cases (at least 6) | 43 |
| Outputs unknown while reset is asserted with every other input unknown (0) | 0 |
| clk250 cycles from edge bits entering to the new control set (at most 4) | 3 |
| Worst time from the clk250 edge that takes a word's first half to the word register, ns | 4.06 |

`make synth` maps rx_logic to 3033 sky130_fd_sc_hd cells with 277 flip-flops and no latch. The logic's OpenROAD flow is not built yet, so its slack rows stand in `signoff/pending`.

![Bathtub at tt](doc/img/bathtub_tt.png)
![Training at tt](doc/img/training_tt.png)

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the design machines. The project needs it and does not contain it. `signoff run signoff/lane.toml` runs every bench at the corners tt, ss_hot, ss_cold and ff_cold and holds each figure to the specification's limits, which are locked in `signoff/lane.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows not met yet, parts not built yet, and faults not written yet, each with its best figure or its reason.

With `--release`, nothing may stand open. The rows that would still block it are flow_setup, flow_hold and flow_routing (no flow yet), the binding interpolator rows and eye_height until they are judged on the extracted interpolator, and the four planted faults. The whole run also takes 160 to 179 CPU minutes against the 100 that a CI machine of 2 cores needs, which `signoff/pending` records.

## Use

You need ngspice (45), the SKY130 kit under `$PDK_ROOT`, `signoff`, GNU make, Icarus Verilog, Yosys and Python 3 with numpy, matplotlib, pytest and cocotb (`.ci/run` installs the Python packages).

| Command | What it does |
|---|---|
| `make test` | Runs the unit tests, then `signoff run signoff/lane.toml` whole, and prints the run's CPU time. This is what CI runs. |
| `make lane` | Runs the whole lane at tt: block simulations, the model, the logic's lock case in Icarus, the transistor PRBS7 run and the comparison. It writes `doc/img/eye_tt.png`. `make lane CORNER=ss_hot` runs another corner. |
| `make logic` | Runs the logic testbench (every `tests/logic/tb_*.py` case in Icarus under cocotb). |
| `make plant` | Runs the model bench at tt, keeps its plant as `tests/cases/plant_tt.json` for the logic testbench, and redraws the bathtub and training plots. |
| `make synth` | Synthesises rx_logic to sky130_fd_sc_hd cells with Yosys, checks for latches and multiple drivers, and prints the cell count. |
| `make BENCH` | Runs one bench at tt through `signoff sim` (channel, term, sampler_offset, sampler_timing, pi, pi_step, demux, ctle_ac, afe_pulse). |
| `make plots` | Redraws the channel-loss plot. |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One leaf block a file (rx_term, rx_bias, ctle_stage, strongarm, sr_latch, demux4, clkdiv, clkbuf, pi, c2mos) and the hierarchy files rx_afe, rx_clocks, rx_slice and rx_lane, which only instantiate leaves. |
| `rtl/` | The receiver logic, one module a file, with rx_logic on top. |
| `flow/` | The Yosys synthesis script. |
| `benches/` | ngspice decks, one a bench, and the command benches (lane and model, pi, pi_step, channel, logic). |
| `channel/` | The board-trace model, its generator and its analysis. |
| `boreal/` | Python: the block simulations, the lane's check and eye, the model (pulse and peak distortion, statistical eye, budget, loop, plant, jitter tolerance, noise) and the lock run of the logic. |
| `signoff/` | The sign-off configuration, the locked limits and the pending list. |
| `doc/` | The logic's description, the design review, the design failures and the plots. |
| `tests/` | Unit tests of the Python code, the logic testbench (`tests/logic/`) and its plant (`tests/cases/`). |
