# Long transistor lane at tt

Made by `make lane-long` at commit b5799b7. The figures come from the transistor lane, with the drawn interpolator's extracted netlist (wiring capacitance) in both positions and the other blocks as schematics.

| Figure (limit) | Value |
|---|---|
| PRBS7 bits sent | 1016 |
| PRBS7 bits checked (at least 254) | 1000 |
| Bit errors (at most 0) | 0 |
| Edge samples checked (at least 120) | 497 |
| Edge errors between equal bits (at most 0) | 0 |
| Eye height at the data instants, mVppd (at least 120) | 465.6 |
| Eye width, ps | 453.5 |
| CPU seconds of the lane transient | 828.1 |
| CPU seconds a bit | 0.8151 |
| CPU seconds of the bench | 1028 |

ngspice's devices are noiseless in transient, so the run proves no low error rate.

The target took 1033 CPU seconds and 1032 seconds of wall time, at most 3 simulations at once.
