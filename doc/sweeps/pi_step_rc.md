# pi_step with and without wire resistance

Made by `make pi-step-rc` at commit dd9ebdd. The figures come from the pi_step bench, with the drawn interpolator's extracted netlist in both positions and the other blocks of the clock path as schematics. The two columns differ only in the interpolator's extraction.

| Figure (limit) | capacitance only ss_cold | with wire resistance ss_cold |
|---|---|---|
| Narrowest clock pulse, ps (at least 400) | 408.9 | **391.6, missed** |
| Divider slips (at most 0) | 0 | 0 |
| Narrowest pulse at boundary 0, ps | 408.9 | 391.6 |
| Narrowest pulse at boundary 8, ps | 428.1 | 419.1 |
| Narrowest pulse at boundary 16, ps | 425.7 | 414 |
| Narrowest pulse at boundary 24, ps | 416.5 | 395.6 |
| Boundaries crossed (at least 4) | 4 | 4 |
| Rounds of each pattern | 8 | 8 |
| Phases of each update against one clock | 8 | 8 |
| CPU seconds of the bench | 119.5 | 633.3 |

Both runs hold the bench's own rounds (8 of each pattern), the same in each column.

The target took 761 CPU seconds and 763 seconds of wall time, one simulation at a time.
