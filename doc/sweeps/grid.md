# Process, supply and temperature grid

Made by `make grid` at commit c7268dc. The CTLE peaking comes from schematics (ctle_stage, rx_bias, rx_term, strongarm), and so does the sampler's decision time (demux4, sr_latch, strongarm). The INL comes from the drawn interpolator's extracted netlist (wiring capacitance), with the other blocks of the clock path as schematics (c2mos, clkbuf, rx_bias, strongarm).

| Process | VDD (V) | Temperature (C) | CTLE peaking, both stages (dB) | Sampler clock to q at 5 mV (ps) | Interpolator INL (deg, at most 20) |
|---|---|---|---|---|---|
| tt | 1.71 | -40 | 13.01 | 328.5 | 1.714 |
| tt | 1.71 | 0 | 12.71 | 325.8 | 2.298 |
| tt | 1.71 | 27 | 12.49 | 324 | 2.576 |
| tt | 1.71 | 85 | 12.02 | 320.9 | 2.949 |
| tt | 1.71 | 125 | 11.72 | 319.9 | 3.105 |
| tt | 1.80 | -40 | 13.4 | 295 | 1.19 |
| tt | 1.80 | 0 | 13.21 | 296 | 1.772 |
| tt | 1.80 | 27 | 13.08 | 296.3 | 2.06 |
| tt | 1.80 | 85 | 12.76 | 297.4 | 2.574 |
| tt | 1.80 | 125 | 12.51 | 298.5 | 2.753 |
| tt | 1.89 | -40 | 13.6 | 269.9 | 1.036 |
| tt | 1.89 | 0 | 13.47 | 273.4 | 1.357 |
| tt | 1.89 | 27 | 13.39 | 275.3 | 1.734 |
| tt | 1.89 | 85 | 13.2 | 279 | 2.284 |
| tt | 1.89 | 125 | 13.03 | 281.7 | 2.521 |
| ss | 1.71 | -40 | 15.16 | 391.6 | 3.042 |
| ss | 1.71 | 0 | 14.69 | 388.5 | 3.722 |
| ss | 1.71 | 27 | 14.38 | 385.3 | 4.014 |
| ss | 1.71 | 85 | 13.76 | 378.8 | 4.343 |
| ss | 1.71 | 125 | 13.41 | 375.4 | 4.464 |
| ss | 1.80 | -40 | 15.84 | 348.8 | 2.035 |
| ss | 1.80 | 0 | 15.53 | 349.8 | 2.779 |
| ss | 1.80 | 27 | 15.31 | 349.4 | 3.126 |
| ss | 1.80 | 85 | 14.79 | 348.5 | 3.585 |
| ss | 1.80 | 125 | 14.44 | 348.1 | 3.785 |
| ss | 1.89 | -40 | 16.18 | 316.7 | 1.499 |
| ss | 1.89 | 0 | 15.96 | 320.4 | 2.066 |
| ss | 1.89 | 27 | 15.81 | 322.2 | 2.435 |
| ss | 1.89 | 85 | 15.45 | 325 | 2.984 |
| ss | 1.89 | 125 | 15.17 | 326.9 | 3.274 |
| ff | 1.71 | -40 | 10.28 | 279.7 | 1.285 |
| ff | 1.71 | 0 | 10.09 | 278.6 | 1.984 |
| ff | 1.71 | 27 | 9.95 | 277.9 | 2.448 |
| ff | 1.71 | 85 | 9.613 | 277.6 | 3.146 |
| ff | 1.71 | 125 | 9.377 | 278.2 | 3.442 |
| ff | 1.80 | -40 | 10.5 | 254.6 | 1.488 |
| ff | 1.80 | 0 | 10.4 | 256.1 | 1.507 |
| ff | 1.80 | 27 | 10.33 | 257.1 | 2.006 |
| ff | 1.80 | 85 | 10.14 | 259.4 | 2.734 |
| ff | 1.80 | 125 | 9.982 | 261.6 | 3.107 |
| ff | 1.89 | -40 | 10.63 | 235.8 | 1.962 |
| ff | 1.89 | 0 | 10.57 | 239.1 | 1.377 |
| ff | 1.89 | 27 | 10.53 | 241.1 | 1.587 |
| ff | 1.89 | 85 | 10.45 | 245.3 | 2.359 |
| ff | 1.89 | 125 | 10.37 | 248.4 | 2.786 |

CTLE peaking, both stages runs from 9.377 dB (ff, 1.71 V, 125 C) to 16.18 dB (ss, 1.89 V, -40 C). Sampler clock to q at 5 mV runs from 235.8 ps (ff, 1.89 V, -40 C) to 391.6 ps (ss, 1.71 V, -40 C). Interpolator INL runs from 1.036 deg (tt, 1.89 V, -40 C) to 4.464 deg (ss, 1.71 V, 125 C). 0 of 135 figures failed to give a value and 0 missed the specification's limit.

The target took 7374 CPU seconds and 2620 seconds of wall time, at most 3 simulations at once.
