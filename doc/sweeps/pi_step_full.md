# pi_step at every boundary, 16 rounds

Made by `make pi-step-full` at commit dd9ebdd. The figures come from the pi_step bench, with the drawn interpolator's extracted netlist in both positions and the other blocks of the clock path as schematics. The extraction holds wiring capacitance only.

| Figure (limit) | tt | ss_cold |
|---|---|---|
| Narrowest clock pulse, ps (at least 400) | 418.5 | 408.8 |
| Divider slips (at most 0) | 0 | 0 |
| Narrowest pulse at boundary 0, ps | 418.5 | 408.8 |
| Narrowest pulse at boundary 8, ps | 421.7 | 428.1 |
| Narrowest pulse at boundary 16, ps | 419.2 | 424.4 |
| Narrowest pulse at boundary 24, ps | 420.6 | 416 |
| Boundaries crossed (at least 4) | 4 | 4 |
| Rounds of each pattern | 16 | 16 |
| Phases of each update against one clock | 16 | 16 |
| CPU seconds of the bench | 225.2 | 231.6 |

Each of the two round patterns ran 16 rounds in its own simulation, so every update lands at 32 phases of the cycle on each interpolator's pair of clocks. The data interpolator crosses boundaries 0 and 16 and the edge interpolator 8 and 24, both stepping together.

The target took 461 CPU seconds and 462 seconds of wall time, one simulation at a time.
