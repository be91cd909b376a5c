.. Written by python3 -m boreal.sweeps pi-mismatch from the runs of make pi-mismatch. Do not edit.

Interpolator mismatch at ss_hot
===============================

The drawn interpolator runs on 30 fixed mismatch seeds at ss_hot, where its largest step reads highest without mismatch. Made by `make pi-mismatch` at commit d73879b. The interpolator is the drawn cell's extracted netlist (wiring capacitance), driven by the clock buffer and loaded by c2mos as schematics, in the pi_cell bench.

The largest step runs from 45.58 ps (seed 14) to 52.12 ps (seed 7), mean 48.89 ps, sigma 1.47 ps. The INL runs from 6.436 deg (seed 14) to 17.01 deg (seed 21), mean 9.741 deg, sigma 2.33 deg. Every seed must hold the cell's limits (largest step at most 50 ps, INL at most 20 deg, monotonic). 0 of 30 seeds failed to give a value and 5 missed a limit.

- seed 7: missed, step_max_ps above 50
- seed 16: missed, step_max_ps above 50
- seed 18: missed, step_max_ps above 50
- seed 19: missed, step_max_ps above 50
- seed 22: missed, step_max_ps above 50

+------+------------------+----------+-----------+-------------------+--------+
| Seed | Largest step, ps | INL, deg | Monotonic | Smallest step, ps | Status |
+======+==================+==========+===========+===================+========+
| 1    | 48.17            | 8.656    | 1         | 18.96             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 2    | 47.77            | 7.225    | 1         | 20.15             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 3    | 49.28            | 8.916    | 1         | 18.71             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 4    | 45.96            | 8.592    | 1         | 20.48             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 5    | 49.19            | 10.35    | 1         | 19                | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 6    | 47.16            | 7.637    | 1         | 20.18             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 7    | 52.12            | 11.06    | 1         | 16.78             | missed |
+------+------------------+----------+-----------+-------------------+--------+
| 8    | 48.95            | 9.823    | 1         | 19.1              | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 9    | 49.8             | 9.186    | 1         | 18.86             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 10   | 49.94            | 12.91    | 1         | 17.94             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 11   | 49.99            | 9.83     | 1         | 18.32             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 12   | 49.31            | 9.352    | 1         | 17.77             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 13   | 48.47            | 6.713    | 1         | 20.67             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 14   | 45.58            | 6.436    | 1         | 21.62             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 15   | 48.54            | 9.832    | 1         | 18.81             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 16   | 50.02            | 11.22    | 1         | 18.31             | missed |
+------+------------------+----------+-----------+-------------------+--------+
| 17   | 49.04            | 9.964    | 1         | 19.63             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 18   | 50.63            | 11.16    | 1         | 18.32             | missed |
+------+------------------+----------+-----------+-------------------+--------+
| 19   | 50.46            | 11.06    | 1         | 19.61             | missed |
+------+------------------+----------+-----------+-------------------+--------+
| 20   | 46.03            | 6.985    | 1         | 20.13             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 21   | 49.12            | 17.01    | 1         | 16.21             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 22   | 51.03            | 15.1     | 1         | 18.63             | missed |
+------+------------------+----------+-----------+-------------------+--------+
| 23   | 48.37            | 7.483    | 1         | 20.95             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 24   | 48.48            | 8.294    | 1         | 19.84             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 25   | 49.92            | 10.81    | 1         | 18.33             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 26   | 49.04            | 9.241    | 1         | 19.68             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 27   | 48.26            | 8.99     | 1         | 18.52             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 28   | 47.73            | 7.555    | 1         | 20.29             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 29   | 48.32            | 9.989    | 1         | 18.02             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 30   | 49.92            | 10.84    | 1         | 19.3              | met    |
+------+------------------+----------+-----------+-------------------+--------+

The target took 854 CPU seconds and 854 seconds of wall time, at most 1 simulations at once.
