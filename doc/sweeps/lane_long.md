# Long transistor lane at tt

Made by `make lane-long` at commit cc2b5da. The figures come from the transistor lane, with the drawn interpolator's extracted netlist (wiring capacitance) in both positions and the other blocks as schematics.

| Figure (limit) | Value |
|---|---|
| PRBS7 bits sent | 1016 |
| PRBS7 bits checked (at least 254) | 1000 |
| Bit errors (at most 0) | 0 |
| Edge samples checked (at least 120) | 497 |
| Edge errors between equal bits (at most 0) | 0 |
| Eye height at the data instants, mVppd (at least 120) | 464.8 |
| Eye width, ps | 458.2 |
| CPU seconds of the lane transient | 939.4 |
| CPU seconds a bit | 0.9246 |
| CPU seconds of the bench | 1125 |

ngspice's devices are noiseless in transient, so the run proves no low error rate.

The target took 1130 CPU seconds and 1130 seconds of wall time, at most 3 simulations at once.
