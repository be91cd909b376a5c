.. Written by python3 -m boreal.sweeps pi-mismatch from the runs of make pi-mismatch. Do not edit.

Interpolator mismatch at ss_hot
===============================

The drawn interpolator runs on 30 fixed mismatch seeds at ss_hot, where its largest step reads highest without mismatch. Made by `make pi-mismatch` at commit db22ce3. The interpolator is the drawn cell's extracted netlist (wiring capacitance), driven by the clock buffer and loaded by c2mos as schematics, in the pi_cell bench.

The largest step runs from 45.96 ps (seed 14) to 53.01 ps (seed 7), mean 49.69 ps, sigma 1.65 ps. The INL runs from 5.992 deg (seed 13) to 17.78 deg (seed 21), mean 9.997 deg, sigma 2.39 deg. Every seed must hold the cell's limits (largest step at most 50 ps, INL at most 20 deg, monotonic). 0 of 30 seeds failed to give a value and 11 missed a limit.

- seed 1: missed, step_max_ps above 50
- seed 7: missed, step_max_ps above 50
- seed 8: missed, step_max_ps above 50
- seed 10: missed, step_max_ps above 50
- seed 11: missed, step_max_ps above 50
- seed 15: missed, step_max_ps above 50
- seed 16: missed, step_max_ps above 50
- seed 18: missed, step_max_ps above 50
- seed 19: missed, step_max_ps above 50
- seed 22: missed, step_max_ps above 50
- seed 25: missed, step_max_ps above 50

+------+------------------+----------+-----------+-------------------+--------+
| Seed | Largest step, ps | INL, deg | Monotonic | Smallest step, ps | Status |
+======+==================+==========+===========+===================+========+
| 1    | 50.66            | 9.435    | 1         | 18.19             | missed |
+------+------------------+----------+-----------+-------------------+--------+
| 2    | 49.37            | 7.839    | 1         | 19.88             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 3    | 49.71            | 9.218    | 1         | 19.42             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 4    | 47.65            | 9.044    | 1         | 18.92             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 5    | 49.99            | 9.835    | 1         | 19.24             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 6    | 48.52            | 7.96     | 1         | 20.42             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 7    | 53.01            | 12.8     | 1         | 18.63             | missed |
+------+------------------+----------+-----------+-------------------+--------+
| 8    | 51.68            | 10.46    | 1         | 18.94             | missed |
+------+------------------+----------+-----------+-------------------+--------+
| 9    | 49.54            | 10.07    | 1         | 18.2              | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 10   | 52.74            | 14.29    | 1         | 17.71             | missed |
+------+------------------+----------+-----------+-------------------+--------+
| 11   | 50.51            | 9.58     | 1         | 18.33             | missed |
+------+------------------+----------+-----------+-------------------+--------+
| 12   | 49.89            | 9.575    | 1         | 18.22             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 13   | 47.8             | 5.992    | 1         | 20.81             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 14   | 45.96            | 6.495    | 1         | 21.21             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 15   | 51.04            | 9.098    | 1         | 19.23             | missed |
+------+------------------+----------+-----------+-------------------+--------+
| 16   | 50.82            | 10.14    | 1         | 19.55             | missed |
+------+------------------+----------+-----------+-------------------+--------+
| 17   | 47.87            | 9.349    | 1         | 19.72             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 18   | 51.56            | 10.04    | 1         | 18.47             | missed |
+------+------------------+----------+-----------+-------------------+--------+
| 19   | 50.58            | 11.08    | 1         | 19.28             | missed |
+------+------------------+----------+-----------+-------------------+--------+
| 20   | 48.22            | 7.813    | 1         | 19.09             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 21   | 48.61            | 17.78    | 1         | 15.66             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 22   | 51.86            | 14.63    | 1         | 17.39             | missed |
+------+------------------+----------+-----------+-------------------+--------+
| 23   | 49.41            | 9.46     | 1         | 18.64             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 24   | 47.84            | 8.498    | 1         | 19.41             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 25   | 51.14            | 11.73    | 1         | 19.11             | missed |
+------+------------------+----------+-----------+-------------------+--------+
| 26   | 48.87            | 8.997    | 1         | 18.74             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 27   | 47.88            | 9.076    | 1         | 18.59             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 28   | 48.83            | 8.444    | 1         | 19.8              | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 29   | 49.21            | 10.66    | 1         | 18.48             | met    |
+------+------------------+----------+-----------+-------------------+--------+
| 30   | 49.9             | 10.52    | 1         | 19.2              | met    |
+------+------------------+----------+-----------+-------------------+--------+

The target took 870 CPU seconds and 292 seconds of wall time, at most 3 simulations at once.
