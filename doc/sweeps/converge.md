# Convergence of the solver settings

Made by `make converge` at commit 145a9e4. The lane, pi, pi_cell and pi_step benches hold the drawn interpolator's extracted netlist (wiring capacitance) and the other blocks as schematics. The demux and sampler offset benches are schematics.

As set, the lane runs with a step limit of 15 ps and `method=gear klu reltol=2e-3 vntol=1e-4 abstol=1e-9 chgtol=1e-13`, its pulse deck with 10 ps, the clock-path decks (lane, pi, pi_cell) with 10 ps and `klu vntol=1e-4 abstol=1e-9 chgtol=1e-13`, and pi_step with 10 ps and the clock path's options. The demux deck runs with 20 ps and its own tolerances, and the sampler offset deck with 40 ps. The check (solver_check=1) halves every step limit and takes each tolerance of a deck's own options to a tenth. Every deck also takes reltol=1e-3 from the sign-off configuration, which the check leaves as it is.

Each cell gives the figure as set, in the check, and the move.

| Bench | Figure | Tolerance | tt | ss_cold |
|---|---|---|---|---|
| lane | Eye height at the data instants, mVppd | 5 | 464.7, 462.4 (-2.3) | 596.9, 595 (-1.9) |
| lane | Eye width, ps | 3 | 463.4, 463.8 (+0.4) | 453.8, 454.7 (+0.9) |
| lane | Data instant from the middle of the eye, ps | 3 | -7.5, -6.5 (+1) | 0.5, 1 (+0.5) |
| lane | Data code held by the logic | 0 | 30, 30 (+0) | 8, 8 (+0) |
| lane | PRBS7 bit errors | 0 | 0, 0 (+0) | 0, 0 (+0) |
| lane | Edge errors between equal bits | 0 | 0, 0 (+0) | 0, 0 (+0) |
| lane | Pulse delay to the slicer, ns | 0.003 | 6.641, 6.64 (-0.001) | 6.641, 6.639 (-0.002) |
| lane | Peak-distortion eye of the pulse, mV | 5 | 429.9, 430.6 (+0.7) | 552.2, 553.5 (+1.3) |
| pi | Monotonic | 0 | 1, 1 (+0) | 1, 1 (+0) |
| pi | INL, deg | 0.36 | 3.5, 3.497 (-0.003) | 3.003, 2.993 (-0.01) |
| pi | Largest step, ps | 1 | 39.41, 39.41 (+0.006) | 38.43, 38.45 (+0.023) |
| pi | Control to clock, ps | 1 | 2513, 2512 (-0.5) | 3043, 3042 (-0.3) |
| pi | Duty-cycle distortion, ps | 1 | -10.56, -10.55 (+0.01) | -14.48, -14.46 (+0.02) |
| pi | Code delays, largest move, ps | 1 | 30.93, 30.36 (-0.57), code 12 | 29.62, 29.29 (-0.33), code 6 |
| pi_cell | INL, deg | 0.36 | 3.73, 3.736 (+0.006) | 4.701, 4.715 (+0.014) |
| pi_cell | Largest step, ps | 1 | 39.85, 39.89 (+0.038) | 42.11, 42.15 (+0.046) |
| pi_cell | Code delays, largest move, ps | 1 | 346.7, 346.5 (-0.22), code 31 | 863.1, 863 (-0.09), code 14 |
| pi_step | Narrowest clock pulse, ps | 1 | 418.7, 418.5 (-0.2) | 409.3, 409.5 (+0.2) |
| pi_step | Divider slips | 0 | 0, 0 (+0) | 0, 0 (+0) |
| demux | Word errors | 0 | 0, 0 (+0) | 0, 0 (+0) |
| demux | clk250 delay, ps | 3 | 447.4, 445.6 (-1.74) | 598.1, 596.4 (-1.74) |
| demux | Load pulse width, ns | 0.003 | 1.022, 1.022 (+0.00072) | 1.032, 1.032 (+0.00044) |
| sampler_offset | Offset of each mismatch sample, largest move, mV | 0.5 | 5.206, 5.562 (+0.356), sample 4 | 5.557, 5.242 (-0.3156), sample 3 |

CPU seconds that each bench printed, as set and in the check (the demux and sampler offset decks print none):

| Bench | tt | ss_cold |
|---|---|---|
| lane | 648, 1262 | 643, 1249 |
| pi | 135, 237 | 140, 234 |
| pi_cell | 128, 222 | 111, 180 |
| pi_step | 572, 915 | 558, 804 |

0 of 178 figures gave no value and 0 moved by more than their tolerance.

The target took 8536 CPU seconds and 1634 seconds of wall time, at most 7 simulations at once.
