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

The figures below come from the clean-clone run of `.ci/run` at commit 5bab030 under `taskset -c 0,1`, with an empty HOME, on an otherwise idle machine: the unit tests and then `signoff run` on `signoff/lane.toml` and `signoff/pi.toml` at all four corners, one simulation at a time. Sign-off gives how far that run had gone when these figures were taken, its checks and its CPU time. The interpolator in both positions of the lane, and in every bench that holds it, is the drawn cell's extracted netlist (wiring capacitance, no wire resistance). The other transistor blocks are schematics with kit devices, junction areas and estimated wire loads. Note that signoff's own table marks the lane's rows "on the schematic", although the run's netlists hold the interpolator as Magic's extraction. Model rows come from the Python model built at each corner from the model bench's own block simulations in that run, and logic rows from the RTL in Icarus. *Changes forced by SKY130* puts the extracted cell's interpolator figures beside the schematic's, and the datasheet (*boreal-edge receiver lane*) gives the same results with their runs.

### Lane (bench lane, transistors with the extracted interpolator)

| Row (limit) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| PRBS7 bit errors (0) | 0 | 0 | 0 | 0 |
| PRBS7 bits checked (at least 254) | 256 | 256 | 256 | 256 |
| Edge errors between equal bits (0) | 0 | 0 | 0 | 0 |
| Edge samples checked (at least 120) | 127 | 127 | 127 | 127 |
| Eye height at the data instants, mVppd (at least 120) | 465.9 | 643.1 | 599.5 | 352.7 |
| Eye width, ps | 463.1 | 447.7 | 453.6 | 461.1 |
| Eye width of the model's superposed PRBS7 eye, ps (model) | 465.5 | 449.5 | 456.5 | 461.4 |
| Model against transistor eye width, % (at most 20) | 0.52 | 0.38 | 0.65 | 0.05 |
| Data instant from the middle of the eye, ps | -9.0 | -20.5 | -0.5 | -41.0 |
| Data instant from the eye's highest point, ps | 106 | -66 | 46 | -34 |
| Mean slicer-input differential, mV | 4.2 | 5.3 | 5.1 | 3.5 |
| Energy of the analog lane, pJ/bit (at most 28 at tt) | 11.04 | 9.16 | 9.30 | 13.23 |
| Pad to 4-bit demux word, ns | 5.935 | 6.062 | 6.051 | 5.828 |
| Pad to the clk250 edge that takes the word, ns | 8.052 | 8.214 | 8.195 | 7.921 |
| Pad to 16-bit word, ns (at most 40), with the logic's 4.001 ns from the lock run | 12.05 | 12.21 | 12.20 | 11.92 |
| Data and edge codes held by the logic in lock | 30, 6 | 25, 1 | 8, 16 | 1, 9 |
| Codes the data code dithered over in lock | 28 to 31 | 24 to 27 | 6 to 9 | 0 to 3 |
| First-cut placement's data code (same instants modulo 16) | 14 | 25 | 23 | 18 |
| CPU seconds of the lane transient a bit | 0.86 | 0.93 | 0.93 | 1.13 |

The lane's codes come from the logic. At each corner the lane bench runs its own block simulations (pulse through pads, trace and front end, the clock path at all 32 codes, a timing run of the divider and demux, the sampler aperture and two `.noise` runs) and builds the model from them. It then trains rx_logic on that model in Icarus from reset with the transmitter's phase of the transistor lane, and runs the transistor lane with the data code that the logic holds most often in lock and that code plus 8 for the edge. The first-cut placement is printed beside it as a cross-check. The lane, model and pi benches share no results: each simulates the blocks that it needs at each corner, so a block deck runs once for every bench that uses it. The lane checks 256 bits at each corner, and ngspice's devices are noiseless in transient, so these runs prove no low error rate. The data instant is given from the middle of the eye, half way between the two offsets where the eye closes, because the eye's top is flat within about 1 mV over tens of picoseconds and its highest point moves with any small change (*Design failures*, Solver settings).

![Eye at ss_hot, extracted interpolator](doc/img/eye_ss_hot.png)

The eye plot comes from `signoff sim signoff/lane.toml lane --corner ss_hot,tt` at commit 0830d82 (eye height 647 mVppd, width 430.3 ps), before the DC-coupled c2mos and the lane's present step limit, and it was not redrawn for this run. `make lane CORNER=ss_hot` redraws it.

### Model (bench model, built on its own block runs with the extracted interpolator)

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Jitter tolerance at 1 MHz for a BER estimate of 1e-12, UIpp (at least 1) | 1.562 | 1.625 | 1.594 | 1.594 |
| Residual ISI, statistical eye at 1e-12, ps pp | 45.7 | 60.1 | 50.1 | 56.1 |
| Loop tracking error at 1 UIpp and 1 MHz, ps pp | 221.1 | 217.4 | 200.9 | 171.7 |
| Edge-to-data spacing error, ps pp | 5.1 | 6.9 | 8.7 | 5.6 |
| Edge samplers' offset over the crossing slope, ps pp | 18.4 | 15.1 | 13.4 | 25.2 |
| Duty-cycle distortion, ps pp | 10.6 | 12.8 | 14.4 | 9.2 |
| Sampler aperture, ps | 29.9 | 38.5 | 32.8 | 23.7 |
| Random jitter, ps rms | 0.47 | 0.64 | 0.47 | 0.45 |
| TJ = DJ + 14.07 RJrms, ps | 337.4 | 359.7 | 326.9 | 297.8 |
| Margin to 500 ps | 162.6 | 140.3 | 173.1 | 202.2 |
| Peak-distortion eye, mVppd and ps | 454.9, 454.7 | 620.5, 438.5 | 568.6, 449.0 | 331.4, 443.3 |
| Statistical eye width at 1e-12, ps | 432.3 | 418.0 | 431.5 | 412.4 |
| Slicer noise from `.noise`, mV rms | 0.94 | 1.08 | 0.94 | 0.79 |
| Clock jitter from `.noise` over the slope, ps rms | 0.37 | 0.58 | 0.42 | 0.30 |
| Lock time, worst of 32 start phases, us (stretch, at most 4) | 1.221 | 1.213 | 1.213 | 1.228 |
| BER estimate while tracking a 0.5 % down-spread, log10 (stretch, at most -12) | -40 | -40 | -40 | -40 |

The model's loop runs at the logic's latency of 4 clk250 cycles. Every BER estimate assumes the slicer noise and clock jitter of its corner as listed, a sampler offset of 30 mV at 3 sigma on its worse side (the specification's limit, not measured in the same run), and random data with the corner's ISI. -40 is the floor that the estimate prints. The loop's tracking error is the largest line of the timing budget, and the smallest margin is 140.5 ps, at ss_hot. Against the clean-clone run at commit 91b1f40, with the AC-coupled c2mos, the tracking error rose at tt (163.9 to 221.0 ps pp) and ff_cold (170.5 to 177.4) and fell at ss_hot (245.5 to 217.3) and ss_cold (227.5 to 179.9), so the smallest margin grew from 107.3 ps (*Changes forced by SKY130*, Loop latency). Against the run at commit 1090de9, the sweep's new reading moved the code delays by up to 0.41 ps and the tracking error at ss_cold from 182.8 to 179.9 ps pp.

### Clock path, interpolator, sampler and pads (transistors, the interpolator extracted)

| Row (limit) | Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Interpolator monotonic over 32 codes, in the lane's clock path | pi | yes | yes | yes | yes |
| Interpolator INL, degrees (at most 20) | pi | 3.46 | 4.64 | 2.98 | 2.56 |
| Largest interpolator step, ps (at most 50) | pi | 39.5 | 42.3 | 38.4 | 37.0 |
| Delay from the control register to the clock, ps | pi | 2513 | 3005 | 3043 | 2102 |
| Largest step of the interpolator cell at its own output, driven from the lane's four clock buffers, ps (at most 50) | pi_cell | 39.8 | 47.5 | 42.2 | 39.8 |
| Narrowest clock pulse while the code steps, ps (at least 400) | pi_step | 418.5 | 415.6 | 408.8 | 432.8 |
| Divider slips while the code steps (0) | pi_step | 0 | 0 | 0 | 0 |
| Sampler offset at 3 sigma, 30 mismatch samples, mV (at most 30), schematic | sampler_offset | 22.2 | | | |
| Trace loss at 1 GHz, pads excluded, dB (14.0 to 14.5), trace model | channel | 14.25 | | | |
| Channel pulse against the inverse FFT of S21, % (at most 5), trace model | channel | 0.003 | | | |
| Ladder against the distributed line up to 5 GHz, largest loss difference, dB, trace model | channel | 1.14 | | | |
| Pad capacitance, fF (at least 200), schematic | term | 224 | 241 | 234 | 206 |
| Termination, ohm (45 to 55, stretch), schematic | term | 49.9 | 59.0 | 55.4 | 42.1 |

The channel rows come from the channel bench of the same run. Its ladder holds 5.3 % of L and C in 35 sections, sized to the loss angles, and the lane and model rows above are on it. The ladder's 1.14 dB at 5 GHz is 80.6 % of its tolerance of 0.5 dB plus 3 % of the line's loss (*Design failures*, Channel). The sampler offset deck loads the latch with the demux's input pass gates and clock inverters as 1 fF each, in place of the whole demux4. Against the whole demux, four mismatch samples at each of tt, ss_cold and ff_cold moved by under 0.05 mV, and each sample runs about nine times faster (runs at commit 4d8c0a2, recorded in the deck).

The pi_cell row belongs to `signoff/pi.toml`, which judges the drawn cell. Its bench drives the cell from the lane's four clock buffers, each also loaded by the second interpolator held 8 codes ahead as in the lane, and reads each step at the cell's own output. The row is met at every corner, worst at ss_hot with 47.5 ps.

### Interpolator layout (signoff/pi.toml)

| Check | Figure |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS against `cells/pi.sp` | 148 devices and 19 ports match |
| Size | 93.0 x 120.5 um, 11,219 um2 |
| Extracted wiring capacitance | 520 fF (the schematic estimated 30 fF on four nodes) |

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
| Worst setup slack of the routed logic at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate, ns (at least 0) | 0.055 |
| Worst hold slack at the same corners, ns (at least 0) | 0.042 |
| Detailed-routing violations (0) | 0 |

The pair counts are registered as each half-word enters, so the loop latency is 4 clk250 cycles, the limit. The flow bench (`make flow`) synthesises rx_logic to 5689 sky130_fd_sc_hd cells with 410 flip-flops and no latch (its synthesis report in this run), and routes it with OpenROAD-flow-scripts. In this run setup is met with 0.355 ns at ss_100C_1v60, 0.055 ns at ss_n40C_1v60 and 1.560 ns at ff_n40C_1v95, and hold with 0.212, 0.042 and 0.064 ns. The worst setup path runs from deser.toggle to deser.half_valid at ss_n40C_1v60, and the worst hold path from reset_125.rst_sync_n to loop_filter.step_down_held[9] at ss_n40C_1v60, the removal of reset. flow_setup is therefore met and has left `signoff/pending`. *Receiver logic* (Flow) gives the settings that closed it and the slack of each path family from the flow bench at commit bdd8e91, whose slacks, worst paths and family figures this run repeats exactly.

![Bathtub at tt](doc/img/bathtub_tt.png)
![Training at tt](doc/img/training_tt.png)

The bathtub and training plots, and the logic testbench's plant in `tests/cases/plant_tt.json`, come from `make plant` on the model at tt at commit 0830d82, on the present ladder and loop but before the DC-coupled c2mos, and they were not redrawn for this run. On that plant the logic bench gives 0 failures in 48 cases in this run, as `signoff sim signoff/lane.toml logic` did at commit c1bddec.

### Sweeps outside CI

Six longer sweeps run outside CI as make targets, and each keeps its table, its CSV and the commit that made it in `doc/sweeps/`, failures included. None of them was run again for the run under Results, and each is given at its own commit. The grid was made at commit c7268dc, before the present channel ladder and loop latency, which none of its figures depends on, and before the clock-path sweep carried the edge interpolator's c2mos and samplers, which its INL column may depend on. The jitter-tolerance and long-lane sweeps were made at commit cc2b5da, before the DC-coupled c2mos and the lane's present step limit. The jitter-tolerance sweep no longer matches the present model: it predates the search over four seeds and both edge offset signs at 4/512 UIpp, the edge clock path in the sweep, the clock jitter by stage and the aperture window in the budget. The convergence record was made before the clock-path sweep carried the edge clock path, so it does not cover the sweep's clk_e and clk_eb readings, and before pi_step crossed the boundaries at 16 and 24. The two pi_step records were made at commit dd9ebdd. Each target's collector (`boreal/sweeps.py`) reads the `name = value` lines of every run that `signoff sim` starts, records a condition that gave no value as failed with its reason, and fails the target after writing the results if any condition failed or missed a limit.

| Target | Conditions | Made from | Result |
|---|---|---|---|
| `make grid` | tt, ss and ff bases (the corners tt, ss_hot and ff_cold with their resistor and capacitor corners) at 1.71, 1.80 and 1.89 V and -40, 0, 27, 85 and 125 °C | Schematics, and the extracted interpolator for the INL | CTLE peaking of both stages 9.38 to 16.18 dB, sampler clock to q at 5 mV 235.8 to 391.6 ps, interpolator INL 1.04 to 4.46° (at most 20). No condition failed. |
| `make jtol` | The four corners, SJ at 0.1, 0.2, 0.5, 1, 2, 5, 10 and 20 MHz | Model, on the block runs of the same run, at commit cc2b5da (present ladder, loop latency 4), one noise seed, edge samplers at zero offset, 7 bisection steps of 1/32 UIpp | 1.594 UIpp at 1 MHz at every corner (at least 1), 0.41 to 0.53 UIpp at 10 MHz. At 0.1 and 0.2 MHz every amplitude of the search passed, so the tolerance is at least 3.97 UIpp there. These figures predate the present search and no longer match the model. |
| `make lane-long` | tt, 1016 PRBS7 bits sent and 1000 checked, at commit cc2b5da (present ladder, loop latency 4) | Transistors, the interpolator extracted | No bit error in 1000 bits and no edge error in 497 edge samples, eye height 464.8 mVppd (at least 120) and width 458.2 ps, 0.92 CPU seconds a bit. |
| `make pi-mismatch` | ss_hot, 30 fixed mismatch seeds, at commit d73879b | The interpolator extracted, the clock buffer and c2mos as schematics | Largest step 45.58 to 52.12 ps (at most 50), mean 48.89 ps and sigma 1.47 ps, over 50 ps at 5 of the 30 seeds, every one at a quadrant handover. INL 6.44 to 17.01° (at most 20), monotonic at every seed. The figures are in the sweep record *Interpolator mismatch at ss_hot*. |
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

The project is judged by `signoff`, a sign-off command installed on the design machines. The project needs it and does not contain it. `signoff run signoff/lane.toml` runs every bench of the lane at the corners tt, ss_hot, ss_cold and ff_cold and holds each figure to the specification's limits, which are locked in `signoff/lane.limits.toml`. `signoff run signoff/pi.toml` judges the drawn interpolator: DRC, LVS, extraction and its own bench at the same corners, against `signoff/pi.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows not met yet and parts not built yet, each with its best figure or its reason.

In the clean-clone run of `.ci/run` at commit 5bab030 under `taskset -c 0,1` with an empty HOME (1044 unit tests passed, CI exit 0) the two configurations ended as follows.

| Configuration | Verdict | Checks |
|---|---|---|
| `signoff/lane.toml` | SIGNOFF PASS | lock passed, spec 28 of 28 items, faults 3 of 3 caught |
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

With `--release` no failed item may stand open. No item of either configuration failed in this run, so neither verdict rests on `signoff/pending`. The other rows of `signoff/pending` are the project's own keys, which no check of `signoff` judges: the project holds them open until they are met, and a release should wait for them too.

| Row | Kind | Best figure or reason |
|---|---|---|
| pi_wire_resistance | binding (pi_min_pulse with wire resistance) | the lane takes the extraction's capacitance only. On the same pi_step rounds at ss_cold, the narrowest clock pulse reads 391.6 ps with wire resistance against 408.9 ps with capacitance only (limit 400), in `make pi-step-rc` at commit dd9ebdd. The other corners were not run with resistance |
| termination_trim | stretch | 42.1 to 59.0 ohm against 45 to 55, no trim built |
| ssc_tracking | stretch | the estimate covers one turn of the spread from track, not a whole period from lock |
| lock_time | stretch | the model's worst of 32 start phases, the RTL's own lock run from 8 only |

Stretch rows gate no verdict, but they stand in the pending list until their parts are built. pi_wire_resistance is a finding on the extraction, not a locked row: the locked rows take the capacitance-only extraction, which `signoff` makes by default. flow_setup has left the list, because the routed logic now meets setup at every corner.

The whole sign-off took 97.3 CPU minutes in this run, 92.1 on `signoff/lane.toml` and 5.2 on `signoff/pi.toml`, and `.ci/run` took 5827 s (97.1 minutes) of wall time on the two cores, with nothing else running on the machine. Both are within the 100 minutes allowed, by less than 3 minutes each. By bench, from each bench's own printout (`total_cpu_s` of lane and model, `cpu_s` of pi, pi_step and pi_cell, the CPU line of logic and flow), the minutes are:

| Bench | CPU minutes at commit 5bab030, one at a time | At commit 8d7efec, two at a time | At commit 285830d, two at a time |
|---|---|---|---|
| lane, its own block runs included | 25.2 | 34.6 | 30.0 |
| pi_step | 21.5 | 20.5 | 29.9 |
| flow | 17.3 | 19.0 | 15.0 |
| model | 7.8 | 8.6 | 7.9 |
| pi, the clock-path sweep | 5.7 | 4.8 | 5.6 |
| pi_cell | 4.8 | 4.2 | 4.4 |
| logic | 1.1 | 0.9 | 0.7 |
| The planted faults, sampler_offset, the short decks and channel (the rest of the total) | 13.9 | 11.6 | 11.0 |
| Whole sign-off | 97.3 | 104.2 | 104.5 |
| Wall time of `.ci/run`, minutes | 97.1 | 64.1 | 62.5 |

Two changes brought the CPU time under 100 minutes:

- The lane's transient, the clock-path decks and pi_step run at step limits of 18, 11 and 12 ps in place of 15, 10 and 10 ps, which `make converge` holds within every tolerance (*Changes forced by SKY130*, Solver settings).
- `make test` runs one simulation at a time. On this machine two simulations at once each took 1.15 to 1.5 times the CPU of one alone: the lane at tt took 548 CPU s two at a time in the run at commit 8d7efec and 367 s in the same run's planted fault, which ran alone, and 346 s in this run. One at a time also keeps CI within its wall time on 2 cores, but with little to spare, and the planted faults, which ran side by side before, now take 652 s of wall time one after another.

CPU time varies from run to run of the same decks by up to a third on this machine (the pi bench at tt took 73.6 CPU s at commit 8d7efec and 91.0 s here), so a run can go over either limit. The run at commit 8d7efec, which differs from this one only in running two simulations at a time, passed on both configurations in 64.1 minutes of wall time and 104.2 CPU minutes. `signoff/pending` no longer holds ci_cpu, and the attempts made are kept in *Changes forced by SKY130* and in *Design failures*.

## Use

You need ngspice (45), the SKY130 kit under `$PDK_ROOT`, `signoff`, GNU make, Icarus Verilog, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME` with its OpenROAD, Magic, Netgen, KLayout and Python 3 with numpy, matplotlib, pytest and cocotb (`.ci/run` installs the Python packages).

| Command | What it does |
|---|---|
| `make test` | Runs the unit tests, draws the interpolator, then `signoff run` whole on every configuration in `signoff/`, as many simulations at once as the machine has cores (`SIGNOFF_JOBS`, `nproc` by default), and prints the CPU time of each and of all. This is what CI runs. |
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
