# Convergence of the solver settings

Made by `make converge` at commit f17b4d2 (with changes not yet committed). The lane, pi, pi_cell and pi_step benches hold the drawn interpolator's extracted netlist (wiring capacitance) and the other blocks as schematics. The demux and sampler offset benches are schematics.

As set, the lane runs with a step limit of 18 ps and `method=gear klu reltol=2e-3 vntol=1e-4 abstol=1e-9 chgtol=1e-13`, its pulse deck with 10 ps, the clock-path decks (lane, pi, pi_cell) with 11 ps and `klu vntol=1e-4 abstol=1e-9 chgtol=1e-13`, and pi_step with 12 ps and the clock path's options. The demux deck runs with 20 ps and its own tolerances, and the sampler offset deck with 40 ps. The check (solver_check=1) halves every step limit and takes each tolerance of a deck's own options to a tenth. Every deck also takes reltol=1e-3 from the sign-off configuration, which the check leaves as it is.

Each cell gives the figure as set, in the check, and the move.

| Bench | Figure | Tolerance | tt | ss_cold |
|---|---|---|---|---|
| lane | Eye height at the data instants, mVppd | 5 | 465.9, 462.3 (-3.6) | 599.5, 594.7 (-4.8) |
| lane | Eye width, ps | 3 | 463.1, 463.8 (+0.7) | 453.6, 454.5 (+0.9) |
| lane | Data instant from the middle of the eye, ps | 3 | -9, -6.5 (+2.5) | -0.5, 1 (+1.5) |
| lane | Data code held by the logic | 0 | 30, 30 (+0) | 8, 8 (+0) |
| lane | PRBS7 bit errors | 0 | 0, 0 (+0) | 0, 0 (+0) |
| lane | Edge errors between equal bits | 0 | 0, 0 (+0) | 0, 0 (+0) |
| lane | Pulse delay to the slicer, ns | 0.003 | 6.641, 6.64 (-0.001) | 6.641, 6.639 (-0.002) |
| lane | Peak-distortion eye of the pulse, mV | 5 | 429.9, 430.6 (+0.7) | 552.2, 553.5 (+1.3) |
| pi | Monotonic | 0 | 1, 1 (+0) | 1, 1 (+0) |
| pi | INL, deg | 0.36 | 3.463, 3.503 (+0.04) | 2.982, 2.996 (+0.014) |
| pi | Largest step, ps | 1 | 39.47, 39.43 (-0.044) | 38.41, 38.45 (+0.039) |
| pi | Control to clock, ps | 1 | 2513, 2512 (-0.7) | 3043, 3042 (-0.3) |
| pi | Duty-cycle distortion, ps | 1 | -10.64, -10.56 (+0.08) | -14.4, -14.44 (-0.04) |
| pi | Code delays, largest move, ps | 1 | 160.2, 159.5 (-0.74), code 16 | 500.6, 500 (-0.61), code 21 |
| pi_cell | INL, deg | 0.36 | 3.689, 3.735 (+0.046) | 4.685, 4.713 (+0.028) |
| pi_cell | Largest step, ps | 1 | 39.83, 39.88 (+0.051) | 42.16, 42.16 (-0.001) |
| pi_cell | Code delays, largest move, ps | 1 | 843.9, 843.5 (-0.39), code 15 | 115.2, 114.9 (-0.31), code 22 |
| pi_step | Narrowest clock pulse, ps | 1 | 418.5, 418.6 (+0.1) | 408.8, 409.5 (+0.7) |
| pi_step | Divider slips | 0 | 0, 0 (+0) | 0, 0 (+0) |
| demux | Word errors | 0 | 0, 0 (+0) | 0, 0 (+0) |
| demux | clk250 delay, ps | 3 | 447.4, 445.6 (-1.74) | 598.1, 596.4 (-1.74) |
| demux | Load pulse width, ns | 0.003 | 1.022, 1.022 (+0.00072) | 1.032, 1.032 (+0.00044) |
| sampler_offset | Offset of each mismatch sample, largest move, mV | 0.5 | 5.206, 5.562 (+0.356), sample 4 | 5.557, 5.242 (-0.3156), sample 3 |

CPU seconds that each bench printed, as set and in the check (the demux and sampler offset decks print none):

| Bench | tt | ss_cold |
|---|---|---|
| lane | 547, 1266 | 545, 1216 |
| pi | 97.1, 194 | 116, 192 |
| pi_cell | 88.4, 207 | 107, 177 |
| pi_step | 424, 798 | 463, 786 |

0 of 178 figures gave no value and 0 moved by more than their tolerance.

The target took 7824 CPU seconds and 1364 seconds of wall time, at most 6 simulations at once.
