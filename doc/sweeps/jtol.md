# Jitter tolerance against SJ frequency

Made by `make jtol` at commit cc2b5da. The figures come from the model, built at each corner from the block simulations of the same run, with the drawn interpolator's extracted netlist (wiring capacitance) and the other blocks as schematics.

| SJ frequency | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0.1 MHz | at least 3.969 | at least 3.969 | at least 3.969 | at least 3.969 |
| 0.2 MHz | at least 3.969 | at least 3.969 | at least 3.969 | at least 3.969 |
| 0.5 MHz | 3.344 | 3.094 | 3.281 | 3.25 |
| 1 MHz | 1.594 | 1.594 | 1.594 | 1.594 |
| 2 MHz | 0.8438 | 0.8125 | 0.8438 | 0.8125 |
| 5 MHz | 0.5312 | 0.4688 | 0.5312 | 0.5 |
| 10 MHz | 0.5 | 0.4688 | 0.5312 | 0.4062 |
| 20 MHz | 0.5625 | 0.5312 | 0.5625 | 0.5625 |

| Assumed in every estimate | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| slicer noise, mV rms | 0.9409 | 1.076 | 0.9436 | 0.7908 |
| clock jitter, ps rms | 0.3652 | 0.5661 | 0.4122 | 0.3045 |
| sampler offset at 3 sigma, mV | 30 | 30 | 30 | 30 |

Each figure is the largest SJ amplitude whose BER estimate stays at or below 1e-12, found by the bisection of the model bench in 7 steps from 0 to 4 UIpp, so 3.96875 UIpp means that every step passed. The specification's limit of 1 UIpp applies at 1 MHz only. Below 1 MHz the loop runs long enough to see as many SJ periods as at 1 MHz. 0 of 32 points failed to give a value.

The target took 846 CPU seconds and 439 seconds of wall time, at most 3 simulations at once.

![Jitter tolerance](jtol.png)
