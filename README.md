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

The figures below come from the clean-clone run of `.ci/run` at commit 1dabc77 under `taskset -c 0,1`, with an empty HOME: the unit tests, then `signoff run` on `signoff/lane.toml` and `signoff/pi.toml` at all four corners. The two configurations ran side by side, each with as many simulations at once as the machine has cores (two). Sign-off gives the verdicts, checks and time of that run. The interpolator in both positions of the lane, and in every bench that holds it, is the drawn cell's extracted netlist (wiring capacitance, no wire resistance). The other transistor blocks are schematics with kit devices, junction areas and the named wire loads of *Floorplan and wire loads*. Note that signoff's own table marks the lane's rows "on the schematic", although the run's netlists hold the interpolator as Magic's extraction. Model rows come from the Python model built at each corner from the model bench's own block simulations in that run, and logic rows from the RTL in Icarus. *Changes forced by SKY130* puts the extracted cell's interpolator figures beside the schematic's, and the datasheet (*boreal-edge receiver lane*) gives the same results with their runs.

Two corrections followed that run: the CTLE tails' drain junction, which had been written with the source's area (*Design failures*, Tail junctions written as if both sides had 16 strips), and one reader of the sampler testbenches for the offset and timing decks. A second clean-clone run of `.ci/run` at commit d175d59, the same way, exited 0 in 2310 s (38.5 minutes) of wall time and 70.1 CPU minutes, with the same verdicts (lane OPEN on the six calibration rows only, 35 of 41 items, faults 3 of 3; interpolator PASS). Its eye heights differ from the tables below by at most 0.3 mV (460.4, 566.7, 551.8 and 360.2 mVppd), and its jitter tolerance, narrowest clock pulse, latency, energy and headroom rows are the same as the tables' to the digits printed.

### Lane (bench lane, transistors with the extracted interpolator)

| Row (limit) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| PRBS7 bit errors (0) | 0 | 0 | 0 | 0 |
| PRBS7 bits checked (at least 254) | 256 | 256 | 256 | 256 |
| Edge errors between equal bits (0) | 0 | 0 | 0 | 0 |
| Edge samples checked (at least 120) | 127 | 127 | 127 | 127 |
| Eye height at the data instants, mVppd (at least 120) | 460.7 | 566.7 | 551.8 | 360.4 |
| Eye width, ps | 458.7 | 439.3 | 447.2 | 457.7 |
| Eye width of the model's superposed PRBS7 eye, ps (model) | 462.3 | 441.4 | 451.6 | 462.8 |
| Model against transistor eye width, % (at most 20) | 0.77 | 0.47 | 0.99 | 1.13 |
| Data instant from the middle of the eye, ps | -23.5 | 19.5 | 27.0 | 3.0 |
| Data instant from the eye's highest point, ps | 45 | -50 | 49 | -34 |
| Mean slicer-input differential, mV | 4.1 | 4.8 | 4.8 | 3.5 |
| Energy of the analog lane, pJ/bit (at most 28 at tt) | 11.48 | 9.73 | 9.69 | 13.76 |
| Pad to 4-bit demux word, slowest output, ns | 5.979 | 6.173 | 6.161 | 5.931 |
| Pad to the clk250 edge that takes the word, ns | 8.061 | 8.267 | 8.250 | 7.987 |
| Logic word time, worse of the lock run and the word cases at the corner's clk125 skew, ns | 4.001 | 4.001 | 4.001 | 4.001 |
| Pad to 16-bit word, ns (at most 40) | 12.06 | 12.27 | 12.25 | 11.99 |
| Data and edge codes held by the logic in lock | 29, 5 | 25, 1 | 8, 16 | 2, 10 |
| Codes the data code dithered over in lock, lowest and highest | 28, 31 | 23, 26 | 6, 9 | 1, 3 |
| First-cut placement's data code (same instants modulo 16) | 29 | 24 | 7 | 18 |
| CPU seconds of the lane transient a bit | 0.61 | 0.50 | 0.60 | 0.61 |

The lane's codes come from the logic. At each corner the lane bench runs its own block simulations (pulse through pads, trace and front end, both clock paths at all 32 codes, a timing run of the divider and demux, the sampler aperture and window, and the `.noise` runs) and builds the model from them. It then trains rx_logic on that model in Icarus from reset with the transmitter's phase of the transistor lane, and runs the transistor lane with the data code that the logic holds most often in lock and that code plus 8 for the edge. The first-cut placement is printed beside it as a cross-check. The lane, model and pi benches share no results: each simulates the blocks that it needs at each corner, so a block deck runs once for every bench that uses it. The lane checks 256 bits at each corner, and ngspice's devices are noiseless in transient, so these runs prove no low error rate. The data instant is given from the middle of the eye, half way between the two offsets where the eye closes, because the eye's top is flat within about 1 mV over tens of picoseconds and its highest point moves with any small change (*Design failures*, Solver settings). Both eye widths are searched a whole UI each side of the data instants. The pad-to-word row takes the slowest demux output and adds the worse of the lock run's word time and that of the logic bench's word cases, run in Icarus at the corner's own clk125 skew.

Against the run at commit 5bab030 (465.9, 643.1, 599.5 and 352.7 mVppd there), the eye height fell by 5.2, 76.4 and 47.7 mV at tt, ss_hot and ss_cold and rose by 7.7 mV at ff_cold. Between the two runs the CTLE tails were brought to their full 1 mA, which raises the peaking and lowers the front end's common mode, and every leaf got its named wire loads (*Design review*, R3-4 and R3-7). This run does not separate the two.

![Eye at ss_hot, extracted interpolator](doc/img/eye_ss_hot.png)

The eye plot comes from `signoff sim signoff/lane.toml lane --corner ss_hot,tt` at commit 0830d82 (eye height 647 mVppd, width 430.3 ps), before the DC-coupled c2mos, the lane's present step limit, the bias currents and the wire loads, and it was not redrawn for this run. `make lane CORNER=ss_hot` redraws it.

### Model (bench model, built on its own block runs with the extracted interpolator)

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Jitter tolerance at 1 MHz for a BER estimate of 1e-12, worst of seeds 1 to 4, UIpp (at least 1) | 1.562 | 1.461 | 1.523 | 1.531 |
| Best seed and spread over the seeds, UIpp | 1.570, 0.008 | 1.500, 0.039 | 1.555, 0.031 | 1.562, 0.031 |
| Sampler offset taken into the model, mV (measured, seeds 1 to 30) | 22.25 | 22.66 | 21.27 | 22.87 |
| Residual ISI, statistical eye at 1e-12, ps pp | 44.1 | 64.1 | 52.1 | 51.0 |
| Loop tracking error at 1 UIpp and 1 MHz, ps pp | 219.9 | 233.3 | 199.9 | 191.4 |
| Edge-to-data spacing error, ps pp | 24.9 | 31.0 | 33.7 | 21.7 |
| Edge samplers' offset over the crossing slope, ps pp | 13.2 | 11.1 | 9.4 | 18.2 |
| Duty-cycle distortion, ps pp | 5.8 | 7.0 | 8.4 | 5.1 |
| Sampler aperture window (10 to 90 %), ps | 58.2 | 77.3 | 65.9 | 46.8 |
| Random jitter, ps rms | 0.57 | 0.83 | 0.56 | 0.52 |
| TJ = DJ + 14.07 RJrms, ps | 374.2 | 435.5 | 377.3 | 341.5 |
| Margin to 500 ps | 125.8 | 64.5 | 122.7 | 158.5 |
| Peak-distortion eye, mVppd and ps | 440.8, 454.3 | 543.8, 434.6 | 523.6, 446.3 | 336.9, 449.5 |
| Statistical eye width at 1e-12, ps | 435.9 | 416.0 | 432.0 | 425.9 |
| Slicer noise, front end and sampler, mV rms | 0.96, 0.59 | 1.06, 0.75 | 0.98, 0.48 | 0.82, 0.50 |
| Slicer noise, total, mV rms | 1.13 | 1.29 | 1.09 | 0.96 |
| Clock jitter, clkbuf, interpolator and c2mos, ps rms | 0.11, 0.33, 0.31 | 0.17, 0.53, 0.54 | 0.11, 0.38, 0.31 | 0.08, 0.27, 0.22 |
| Clock jitter, total, ps rms | 0.47 | 0.77 | 0.51 | 0.35 |
| BER estimate at the lock point, log10 | -6073 | -7303 | -1.005e4 | -4752 |
| Lock time, worst of 32 start phases, us (stretch, at most 4) | 1.221 | 1.229 | 1.213 | 1.228 |
| BER estimate over a 0.5 % down-spread period after locked, log10 (stretch, at most -12) | -3.28 | -2.91 | -2.90 | -3.18 |
| UI slipped after locked in that run, and the last slip after locked, us | 5, 0.92 | 6, 0.98 | 6, 1.25 | 5, 0.88 |
| At -5000 ppm from reset: locked, us | 1.26 | 1.15 | 1.15 | 1.15 |
| At -5000 ppm: UI slipped after locked, and the last slip after locked, us | 10, 1.56 | 13, 1.74 | 21, 2.87 | 15, 2.14 |
| At -5000 ppm: integral within 10 % of its final value from, us | 3.66 | 3.76 | 4.86 | 4.12 |

The model's loop runs at the logic's latency of 4 clk250 cycles. The sampler offset is measured in the same bench, which runs the sampler offset testbench on mismatch seeds 1 to 30 at its corner and at the front end's output common mode, and takes the larger side of mean and 3 sigma (`sampler_offset_used_mv`). Every BER estimate assumes that offset on its worse side, the slicer noise and clock jitter of its corner as listed, and random data with the corner's ISI. The estimates are log10 figures with no floor. The jitter tolerance passes an amplitude only when each of seeds 1 to 4 keeps the estimate at or below 1e-12 with both edge samplers at plus the measured offset and again at minus it, over at least 8 SJ periods, and the search resolves 4/512 UIpp. Clock jitter is the root-sum-square of the clkbuf, interpolator and c2mos terms, each read by `.noise` at its own crossing, and slicer noise adds the StrongARM's input-referred noise in its integration phase to the front end's. The budget's aperture line is the aperture window, read by the sampler timing testbench at the front end's common mode.

The loop's tracking error is the largest line of the timing budget, and the smallest margin is 64.5 ps, at ss_hot, against 140.3 ps in the run at commit 5bab030. That run's budget counted the aperture delay (38.5 ps at ss_hot) where this one counts the wider aperture window (77.3 ps), and gave the edge interpolator the data code table (spacing error 6.9 against 31.0 ps pp, *Design review*, R3-1 and R3-5). The tracking error at ss_hot rose from 217.4 to 233.3 ps pp and the ISI from 60.1 to 64.1 ps pp. The spread-spectrum row, a stretch row, is not met: from reset through a whole 30.3 µs spread period after locked, the estimate reads -3.28 to -2.90, because locked asserts while the integral is still building and the loop slips 5 or 6 UI after it. It stands in `signoff/pending` as ssc_tracking.

### Clock path, interpolator, sampler and pads (transistors, the interpolator extracted)

| Row (limit) | Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Data and edge interpolators monotonic over 32 codes, in the lane's clock path | pi | yes, yes | yes, yes | yes, yes | yes, yes |
| Interpolator INL, data (at most 20) and edge, degrees | pi | 3.81, 3.83 | 4.76, 4.91 | 3.47, 3.63 | 2.16, 2.41 |
| Largest interpolator step, data (at most 50) and edge, ps | pi | 40.1, 40.2 | 42.5, 41.9 | 39.3, 39.3 | 36.5, 36.5 |
| Delay from the control register to the clock, ps | pi | 2492 | 3010 | 3046 | 2105 |
| Duty-cycle distortion of clk_d and clk_e, ps | pi | -5.8, 0.6 | -7.0, 1.3 | -8.4, 2.1 | -5.1, 1.2 |
| Largest distance of clk_e (code c+8) from a quarter cycle after clk_d (code c), ps | pi | 12.5 | 15.5 | 16.8 | 10.8 |
| Largest step of the interpolator cell at its own output, driven from the lane's four clock buffers, ps (at most 50) | pi_cell | 40.7 | 47.9 | 43.1 | 39.4 |
| Narrowest clock pulse while the codes step, ps (at least 400) | pi_step | 418.4 | 408.8 | 406.7 | 432.6 |
| The same at boundaries 0, 8, 16 and 24, ps | pi_step | 418.4, 420.8, 419.8, 420.6 | 411.4, 418.1, 419.9, 408.8 | 406.7, 425.5, 422.3, 412.5 | 439.3, 432.6, 434.1, 439.8 |
| Divider slips while the codes step (0) | pi_step | 0 | 0 | 0 | 0 |
| Headroom of the first and second CTLE stages' tails, mV (at least 50) | ctle_ac | 213.4, 277.4 | 94.6, 106.7 | 146.2, 185.9 | 328.5, 443.3 |
| Headroom of the data interpolator's unit mirrors, settled (at least 50) and during steps, mV | pi | 246.2, 69.4 | 71.6, -29.0 | 190.3, 37.8 | 425.0, 175.7 |
| Headroom of the edge interpolator's unit mirrors, settled (at least 50) and during steps, mV | pi | 246.1, 69.8 | 71.7, -27.2 | 190.2, 37.7 | 425.1, 175.5 |
| Headroom of the c2mos tail, settled (at least 50) and during steps, mV | pi | 220.6, 220.3 | 98.9, 98.9 | 172.4, 172.4 | 297.8, 291.1 |
| Headroom of the c2mos load supply, settled (at least 50) and during steps, mV | pi | 136.9, 134.7 | 66.3, 65.4 | 264.7, 263.0 | 162.3, 160.8 |
| Sampler offset at 3 sigma, mean less and plus 3 sigma over 30 mismatch samples, mV (within ±30), schematic | sampler_offset | -22.3, 19.3 | -22.7, 19.4 | -21.3, 18.2 | -22.9, 19.6 |
| Front end's output common mode at the sampler, mean of the 30 samples, V, schematic | sampler_offset | 1.273 | 1.156 | 1.187 | 1.390 |
| Trace loss at 1 GHz, pads excluded, dB (14.0 to 14.5), trace model | channel | 14.25 | | | |
| Channel pulse against the inverse FFT of S21, % (at most 5), trace model | channel | 0.003 | | | |
| Ladder against the distributed line up to 5 GHz, largest loss difference, dB, trace model | channel | 1.14 | | | |
| Pad capacitance, fF (at least 200), schematic | term | 224 | 241 | 234 | 206 |
| Termination, ohm (45 to 55, stretch), schematic | term | 49.9 | 59.0 | 55.4 | 42.1 |

The channel rows come from the channel bench of the same run. Its ladder holds 5.3 % of L and C in 35 sections, sized to the loss angles, and the lane and model rows above are on it. The ladder's 1.14 dB at 5 GHz is 80.6 % of its tolerance of 0.5 dB plus 3 % of the line's loss (*Design failures*, Channel).

The sampler offset runs its 30 mismatch samples at every corner (`sampler_offset_corners`, where the locked row `sampler_offset` holds tt alone on the same samples). Its testbench holds the bias and the front end with the pads on the termination's divider, reads the front end's output common mode at the operating point and ramps the sampler about it, so each sample is read at its own common mode. The deck loads the latch with the demux's input pass gates and clock inverters as 1 fF each, in place of the whole demux4 (runs at commit 4d8c0a2, recorded in the deck). The model bench runs the same testbench on the same seeds and reads the same offset at every corner.

The headroom rows give the smallest Vds less Vdsat (Vsd less \|Vdsat\| for the c2mos load supply), with Vdsat read at the operating point from the devices that the netlist holds. The settled figures are locked at 50 mV or more. While the code steps, the unit mirrors of both interpolators leave saturation at ss_hot, which no locked row judges and which stands in `signoff/pending` as pi_mirror_handover.

pi_step steps both interpolators across every quadrant boundary in two round patterns, each in its own simulation of 8 rounds. The narrowest pulse, 406.7 ps at ss_cold, is a high pulse of clk_d that starts 0.03 ns after the update from data code 30 to 31 (edge 6 to 7). At ss_hot boundary 24 sets the figure on clk_e.

The pi_cell row belongs to `signoff/pi.toml`, which judges the drawn cell. Its bench drives the cell from the lane's four clock buffers, each also loaded by the second interpolator held 8 codes ahead as in the lane, and reads each step at the cell's own output. The row is met at every corner, worst at ss_hot with 47.9 ps.

### Interpolator layout (signoff/pi.toml)

| Check | Figure |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS against `cells/pi.sp` | 148 devices and 19 ports match |
| Size | 93.0 x 120.5 um, 11,219 um2 |
| Extracted wiring capacitance | 518 fF (the schematic estimated 30 fF on four nodes before the cell was drawn) |

These are the checks of `signoff/pi.toml` in the same run. `layout/pi.tcl` draws the cell in Magic from the kit's own device generators: the I and Q pairs interdigitated about the summing nodes, the eight weight units side by side with dummies at both ends, each unit's steering switches beside the tail it feeds, short outputs of equal length and a substrate-tap ring.

![Interpolator layout](doc/img/pi_layout.png)

### Logic (bench logic, RTL in Icarus, and bench flow, the routed logic)

| Row (limit) | Figure |
|---|---|
| Failed cases (0) | 0 |
| Cases (at least 6) | 48 |
| Outputs unknown while reset is asserted with every other input unknown (0) | 0 |
| clk250 cycles from edge bits entering to the new control set (at most 4) | 4 |
| Worst time from the clk250 edge that takes a word's first half to the word register, ns | 4.060 |
| Worst setup slack of the routed logic at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate, ns (at least 0) | 0.107 |
| Worst hold slack at the same corners, ns (at least 0) | 0.075 |
| Detailed-routing violations (0) | 0 |

The pair counts are registered as each half-word enters, so the loop latency is 4 clk250 cycles, the limit. The logic bench reads the word time at its default clk125 skew of 60 ps, where the lane runs the same word cases at each corner's own skew (4.001 ns at every corner). The flow bench (`make flow`) synthesises rx_logic to 5689 sky130_fd_sc_hd cells with 410 flip-flops and no latch (its synthesis report in this run), and routes it with OpenROAD-flow-scripts. In this run setup is met with 0.442 ns at ss_100C_1v60, 0.107 ns at ss_n40C_1v60 and 1.660 ns at ff_n40C_1v95, and hold with 0.247, 0.110 and 0.075 ns. The worst setup path runs from deser.toggle to bbpd.first_last at ss_n40C_1v60, and the worst hold path from bbpd.first_late[4] to bbpd.pair_early_negated[6] at ff_n40C_1v95. *Receiver logic* (Flow) gives the settings that closed timing and the slack of each path family.

![Bathtub at tt](doc/img/bathtub_tt.png)
![Training at tt](doc/img/training_tt.png)

The bathtub and training plots, and the logic testbench's plant in `tests/cases/plant_tt.json`, come from `make plant` on the model at tt at commit 5f11912, with the edge clock path in the sweep but before the model took the measured sampler offset (the bathtub shows the 30 mV that it then assumed), the present bias currents and the named wire loads. They were not redrawn for this run. On that plant the logic bench gives 0 failures in 48 cases in this run.

### Sweeps outside CI

Seven longer sweeps run outside CI as make targets, and each keeps its table, its CSV and the commit that made it in `doc/sweeps/`, failures included. None of them was run again for the run under Results, and each is given at its own commit. Every one but `make pi-mismatch` predates the named wire loads and the present bias currents. The grid was made at commit c7268dc, before the present channel ladder and loop latency, which none of its figures depends on, and before the clock-path sweep carried the edge interpolator's c2mos and samplers, which its INL column may depend on. The jitter-tolerance and long-lane sweeps were made at commit cc2b5da, before the DC-coupled c2mos and the lane's present step limit. The jitter-tolerance sweep no longer matches the present model: it predates the search over four seeds and both edge offset signs at 4/512 UIpp, the edge clock path in the sweep, the clock jitter by stage and the aperture window in the budget. The convergence record was made before the clock-path sweep carried the edge clock path, so it does not cover the sweep's clk_e and clk_eb readings, and before pi_step crossed the boundaries at 16 and 24. The two pi_step records were made at commit dd9ebdd. Each target's collector (`boreal/sweeps.py`) reads the `name = value` lines of every run that `signoff sim` starts, records a condition that gave no value as failed with its reason, and fails the target after writing the results if any condition failed or missed a limit.

| Target | Conditions | Made from | Result |
|---|---|---|---|
| `make grid` | tt, ss and ff bases (the corners tt, ss_hot and ff_cold with their resistor and capacitor corners) at 1.71, 1.80 and 1.89 V and -40, 0, 27, 85 and 125 °C | Schematics, and the extracted interpolator for the INL | CTLE peaking of both stages 9.38 to 16.18 dB, sampler clock to q at 5 mV 235.8 to 391.6 ps, interpolator INL 1.04 to 4.46° (at most 20). No condition failed. |
| `make jtol` | The four corners, SJ at 0.1, 0.2, 0.5, 1, 2, 5, 10 and 20 MHz | Model, on the block runs of the same run, at commit cc2b5da (present ladder, loop latency 4), one noise seed, edge samplers at zero offset, 7 bisection steps of 1/32 UIpp | 1.594 UIpp at 1 MHz at every corner (at least 1), 0.41 to 0.53 UIpp at 10 MHz. At 0.1 and 0.2 MHz every amplitude of the search passed, so the tolerance is at least 3.97 UIpp there. These figures predate the present search and no longer match the model. |
| `make lane-long` | tt, 1016 PRBS7 bits sent and 1000 checked, at commit cc2b5da (present ladder, loop latency 4) | Transistors, the interpolator extracted | No bit error in 1000 bits and no edge error in 497 edge samples, eye height 464.8 mVppd (at least 120) and width 458.2 ps, 0.92 CPU seconds a bit. |
| `make pi-mismatch` | ss_hot, 30 fixed mismatch seeds, at commit db22ce3 | The interpolator extracted, the clock buffer and c2mos as schematics | Largest step 45.96 to 53.01 ps (at most 50), mean 49.69 ps and sigma 1.65 ps, over 50 ps at 11 of the 30 seeds. INL 5.99 to 17.78° (at most 20), monotonic at every seed. The figures are in the sweep record *Interpolator mismatch at ss_hot*, and the row stands in the pending list. |
| `make converge` | tt and ss_cold, each of lane, pi, pi_cell, pi_step, demux and five sampler_offset mismatch samples run as set and again at half its step limit with a tenth of each tolerance (`solver_check=1`), on commit f17b4d2 with the step limits of the present commit (lane 18 ps, clock-path decks 11 ps, pi_step 12 ps), before the sweep carried the edge clock path | Transistors, the interpolator extracted | Every one of the 178 figures stayed within its tolerance: the eye height within 4.8 mV (tolerance 5), the eye width within 0.9 ps, the data instant within 2.5 ps (tolerance 3), the interpolator's code delays within 0.74 ps, pi_step's narrowest pulse within 0.7 ps and each sampler offset within 0.36 mV. The figures are in the sweep record *Convergence of the solver settings*. |
| `make pi-step-full` | tt and ss_cold, pi_step with 16 rounds of each round pattern (`PI_STEP_ROUNDS=16`), so every quadrant boundary sees each update at 32 instants of the cycle, at commit dd9ebdd | Transistors, the interpolator extracted (wiring capacitance) | Narrowest clock pulse 418.5 ps at tt and 408.8 ps at ss_cold (at least 400), at boundary 0, and no divider slip. The narrowest pulse at 8, 16 and 24 is 419.2 to 428.1 ps. CI's 8 rounds read within 0.1 ps of the overall figure and at most 1.3 ps wider at any boundary. |
| `make pi-step-rc` | ss_cold, pi_step's own 8 rounds of each pattern, once with the interpolator's wiring capacitance and once with wire resistance too (`signoff/wire_rc/wire_rc.toml`), at commit dd9ebdd | Transistors, the interpolator extracted both ways | Narrowest clock pulse 408.9 ps with capacitance only and **391.6 ps with wire resistance** (at least 400), no divider slip in either. The target fails on that figure, which stands in the pending list. |

The sampler figure is the clock-to-q delay of the StrongARM and its SR latch with 5 mV of differential input applied well before the clock edge (`vsmall` in the sampler timing testbench, off in CI). Its worst case is 391.6 ps at ss, 1.71 V and -40 °C, where the testbench's demux retimes the bit on the opposite clock phase 500 ps after the sampling edge. `make jtol` now runs the 1 MHz row's search over four seeds and both offset signs at every frequency, and below 1 MHz the loop runs long enough to see as many SJ periods as at 1 MHz.

| Target | CPU seconds | Wall seconds, 3 simulations at once |
|---|---|---|
| `make grid` | 7374 | 2620 |
| `make jtol` | 846 | 439 |
| `make lane-long` | 1130 | 1130 |
| `make pi-step-full` | 461 | 462, one simulation at a time |
| `make pi-step-rc` | 761 | 763, one simulation at a time |

The CPU and wall time of `make converge` are given in its own record, *Convergence of the solver settings*.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the design machines. The project needs it and does not contain it. `signoff run signoff/lane.toml` runs every bench of the lane at the corners tt, ss_hot, ss_cold and ff_cold and holds each figure to the specification's limits, which are locked in `signoff/lane.limits.toml`, and to the project's own rows in `signoff/lane.toml`. `signoff run signoff/pi.toml` judges the drawn interpolator: DRC, LVS, extraction and its own bench at the same corners, against `signoff/pi.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows not met yet and parts not built yet, each with its best figure or its reason.

In the clean-clone run of `.ci/run` at commit 1dabc77 under `taskset -c 0,1` with an empty HOME (1246 unit tests passed, CI exit 0) the two configurations ended as follows. The lane's SIGNOFF OPEN comes from the six calibration rows alone, each of which stands in `signoff/pending` because the calibration is not built. The stretch rows ssc_tracking and termination were missed, and they gate nothing.

| Configuration | Verdict | Checks |
|---|---|---|
| `signoff/lane.toml` | SIGNOFF OPEN | lock passed, spec 35 of 41 items (the six open items are the calibration rows), faults 3 of 3 caught |
| `signoff/pi.toml` | SIGNOFF PASS | lock, extraction, LVS, DRC, spec 2 of 2 and faults 1 of 1 passed |

### Planted faults

Each fault is a patch in `tests/faults/` that `signoff` applies to a copy of the project, and the row named must fail on that copy. The results are those of the faults check in the same run.

| Fault | File | Row that catches it | Result |
|---|---|---|---|
| Edge bus reversed where rx_lane joins its edge slices | `cells/rx_lane.sp` | edge_errors_tt (lane, tt only) | caught, 48 bits (at most 0) |
| CTLE degeneration capacitor drawn a decade small on each side (1.6 um for 16 um) | `cells/ctle_stage.sp` | jtol_tt (model, tt only) | caught, 0 UIpp (at least 1) |
| Early and late swapped in the phase detector | `rtl/rx_bbpd.sv` | logic_failures (logic bench) | caught, 21 failed cases (at most 0) |
| Missing via3 on each Q steering capacitor | `layout/pi.tcl` | lvs of `signoff/pi.toml` | caught, 99 nets in the layout against 91 in the schematic |

### Open rows and CPU time

With `--release` no failed item may stand open. In this run the lane's verdict rests on `signoff/pending` for the six calibration rows only, and no other item of either configuration failed (a missed stretch row does not fail its item). The other rows of `signoff/pending` are the project's own keys, which no check of `signoff` judges: the project holds them open until they are met.

| Row | Kind | Best figure or reason |
|---|---|---|
| pi_wire_resistance | binding (pi_min_pulse with wire resistance) | the lane takes the extraction's capacitance only. On the same pi_step rounds at ss_cold, the narrowest clock pulse reads 391.6 ps with wire resistance against 408.9 ps with capacitance only (limit 400), in `make pi-step-rc` at commit dd9ebdd, before the named wire loads and the present bias currents. The other corners were not run with resistance |
| pi_step_mismatch | the drawn cell's largest step under mismatch, outside CI | 45.96 to 53.01 ps over 30 mismatch seeds at ss_hot (limit 50), 11 of 30 over, in `make pi-mismatch` at commit db22ce3. Wider unit mirrors at L = 1 um left the spread as it was (16 of 30 over at commit e275c72) |
| pi_mirror_handover | headroom during a code step | the unit mirrors sit 29.0 mV (data) and 27.2 mV (edge) below saturation at ss_hot while the code steps, in this run's pi bench. Settled they keep 71.6 and 71.7 mV |
| cal_offset, cal_failures, cal_reach, cal_step, cal_monotonic, cal_trim_wiring | locked beyond the specification, not built | the samplers have no offset trim and the logic no calibration, so the sampler_cal bench and the lane's trim inputs do not exist, and each row fails in every run |
| termination_trim | stretch | 42.1 to 59.0 ohm against 45 to 55 in this run, no trim built |
| ssc_tracking | stretch | -3.28 to -2.90 over the four corners in this run's model bench (at most -12), because locked asserts while the integral is still building and the loop slips 5 or 6 UI after it |
| lock_time | stretch | the model's worst of 32 start phases, the RTL's own lock run from 8 only |

Stretch rows gate no verdict, but they stand in the pending list until their parts are built. pi_wire_resistance, pi_step_mismatch and pi_mirror_handover are findings outside the locked rows: the locked rows take the capacitance-only extraction without mismatch, which `signoff` makes by default, and the settled headroom. A release should wait for them too.

`.ci/run` took 2285 s (38.1 minutes) of wall time on the two cores, against the 90 minutes allowed on 2 cores, with the two configurations side by side. The sign-off took 68.7 CPU minutes, 66.1 on `signoff/lane.toml` and 2.6 on `signoff/pi.toml`. The CPU minutes are recorded, not budgeted. By bench, from each bench's own printout (`total_cpu_s` of lane and model, `cpu_s` of pi, pi_step and pi_cell, the CPU line of logic and flow), the CPU seconds are:

| Bench | tt | ss_hot | ss_cold | ff_cold | Minutes |
|---|---|---|---|---|---|
| lane, its own block runs included | 255.0 | 223.1 | 247.7 | 248.9 | 16.2 |
| model, its own block runs and 30 offset samples included | 202.6 | 202.6 | 209.9 | 203.4 | 13.6 |
| flow, no corners | 584 | | | | 9.7 |
| pi_step | 141.1 | 129.4 | 128.5 | 129.7 | 8.8 |
| Planted faults: lane, model and logic at tt | 237.7, 171.7, 25 | | | | 7.2 |
| sampler_offset, 120 runs of about 3.2 s | 98.4 | 91.4 | 94.4 | 100.1 | 6.4 |
| pi, the clock-path sweep | 45.3 | 39.6 | 53.1 | 56.1 | 3.2 |
| pi_cell (`signoff/pi.toml`) | 31.1 | 31.4 | 41.2 | 39.6 | 2.4 |
| logic, no corners | 26 | | | | 0.4 |
| term, ctle_ac, channel, the layout checks and signoff itself (the rest of the total) | | | | | 0.5 |
| Whole sign-off | | | | | 68.7 |

sampler_offset prints no CPU time of its own. Its row takes the model bench's runs of the same testbench on the same 30 seeds at each corner (`sampler_offset_cpu_s`), because signoff ran 30 samples a corner and the locked row at tt shares them with `sampler_offset_corners`. The benches afe_pulse, sampler_timing and demux were not run on their own, because no row of the configuration uses them. The lane and model benches run the sampler timing testbench in their own block runs for the aperture and its window.

The run at commit 5bab030 took 97.3 CPU minutes and 97.1 minutes of wall time, one simulation at a time, with the lane at tt at 346 CPU s against 255 s here and the flow at 17.3 CPU minutes against 9.7. CPU time of the same decks has varied by up to a third between runs on this machine, so these figures do not bound the next run.

## Use

You need ngspice (45), the SKY130 kit under `$PDK_ROOT`, `signoff`, GNU make, Icarus Verilog, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME` with its OpenROAD, Magic, Netgen, KLayout and Python 3 with numpy, matplotlib, pytest and cocotb (`.ci/run` installs the Python packages).

| Command | What it does |
|---|---|
| `make test` | Runs the unit tests, draws the interpolator, then `signoff run` whole on every configuration in `signoff/`, the configurations side by side, each into its own log in `build/` and each with as many simulations at once as the machine has cores (`SIGNOFF_JOBS`, `nproc` by default), and prints the CPU time of each and of all. This is what CI runs. |
| `make lane` | Runs the whole lane at tt: block simulations, the model, the logic's lock case in Icarus, the transistor PRBS7 run and the comparison. It writes `doc/img/eye_tt.png`. `make lane CORNER=ss_hot` runs another corner. |
| `make logic` | Runs the logic testbench (every `tests/logic/tb_*.py` case in Icarus under cocotb). |
| `make plant` | Runs the model bench at tt, keeps its plant as `tests/cases/plant_tt.json` for the logic testbench, and redraws the bathtub and training plots. |
| `make synth` | Synthesises rx_logic to sky130_fd_sc_hd cells with Yosys, checks for latches and multiple drivers, and prints the cell count. |
| `make flow` | Runs the flow bench: synthesis, OpenROAD-flow-scripts from floorplan to detailed routing, and timing of the routed logic at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95, in `build/flow`. |
| `make BENCH` | Runs one bench at tt through `signoff sim` (channel, term, sampler_offset, sampler_timing, pi, pi_step, demux, ctle_ac, afe_pulse). |
| `make crossed` | Draws the interpolator, runs term, ctle_ac, afe_pulse, sampler_timing, demux, pi and pi_cell once at each corner of `signoff/crossed/crossed.toml` (process, supply, temperature and the resistor and capacitor corner crossed in ways that the locked corners leave out), two simulations at a time, then pi_step at ss_rclow_hot, where the interpolator steps most, and writes `doc/sweeps/crossed.csv` and `doc/sweeps/crossed.rst`. It takes about 60 CPU minutes (35 minutes of wall time) and is not part of CI. `make crossed-table` rewrites the table from the last runs. |
| `make plots` | Redraws the channel-loss plot. |
| `make grid` | Runs the CTLE's AC bench, the sampler's timing bench at 5 mV and the interpolator's phase bench at 45 conditions outside CI, and writes `doc/sweeps/grid.csv` and `grid.md`. |
| `make jtol` | Runs the model bench at the four corners with the jitter tolerance at eight SJ frequencies from 100 kHz to 20 MHz, and writes `doc/sweeps/jtol.csv`, `jtol.md` and `jtol.png`. |
| `make lane-long` | Runs the transistor lane at tt with 1016 PRBS7 bits sent and 1000 checked, and writes `doc/sweeps/lane_long.csv` and `lane_long.md`. |
| `make converge` | Draws the interpolator and runs lane, pi, pi_cell, pi_step and demux at tt and ss_cold, then five sampler_offset mismatch samples, each as set and again with `solver_check=1` (half the step limit and a tenth of each tolerance that the deck sets), and writes `doc/sweeps/converge.csv` and `converge.md`. It is not part of CI. |
| `make pi-step-full` | Runs pi_step at tt and ss_cold with 16 rounds of each round pattern, and writes `doc/sweeps/pi_step_full.csv` and `pi_step_full.md`. |
| `make pi-step-rc` | Runs pi_step at ss_cold with the interpolator extracted with capacitance only and with wire resistance too, and writes `doc/sweeps/pi_step_rc.csv` and `pi_step_rc.md`. |
| `make pi-mismatch` | Draws the interpolator and runs its pi_cell bench (the drawn cell extracted) on 30 fixed mismatch seeds at ss_hot, two simulations at a time, with every seed held to the cell's limits, and writes `doc/sweeps/pi_mismatch.csv` and `pi_mismatch.rst`. It takes about 14 CPU minutes and is not part of CI. |
| `make layout` | Draws the interpolator with Magic from `layout/pi.tcl` into `build/layout/pi.gds` and prints Magic's DRC count. |
| `make layout-plot` | Draws the interpolator and redraws `doc/img/pi_layout.png` with KLayout's Python module (`$PYTHON_EXE`). |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One leaf block a file (rx_term, rx_bias, ctle_stage, strongarm, sr_latch, demux4, clkdiv, clkbuf, pi, c2mos) and the hierarchy files rx_afe, rx_clocks, rx_slice and rx_lane, which only instantiate leaves. |
| `layout/` | The interpolator's Magic script, drawn from the kit's device generators, and the script that plots its GDS. |
| `rtl/` | The receiver logic, one module a file, with rx_logic on top. |
| `flow/` | The Yosys synthesis script, and the OpenROAD flow's configuration, constraints, driver script and timing script. |
| `benches/` | ngspice decks, one a bench, and the command benches (lane and model, pi, pi_step, pi_cell, channel, logic). |
| `channel/` | The board-trace model, its generator and its analysis. |
| `boreal/` | Python: the block simulations, the lane's check and eye, the model (pulse and peak distortion, statistical eye, budget, loop, plant, jitter tolerance, noise) and the lock run of the logic. |
| `signoff/` | The sign-off configurations of the lane and of the interpolator, their locked limits and the pending list, and in `signoff/crossed/` a configuration of crossed corners that CI does not run. |
| `doc/` | The datasheet, the changes note, the logic's description, the design review, the design failures and the plots. |
| `tests/` | Unit tests of the Python code, the logic testbench (`tests/logic/`) and its plant (`tests/cases/`). |
