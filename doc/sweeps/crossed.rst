.. Written by make crossed-table (python3 -m boreal.crossed) with crossed.csv,
   from the runs of make crossed. Do not edit.

Crossed corners
===============

Each block's shortest bench is run once at each corner below, outside CI, by ``make crossed``.
The interpolator is the drawn cell's extracted netlist (wiring capacitance) wherever a bench holds it,
and the other blocks are schematics. A figure is marked where the locked limits of the lane or
the drawn interpolator name it and it misses, with the distance to the limit. A bench run at
fewer corners, such as a long one at the corner where its block reads worst, lists only those.

The 43 runs took 3502 CPU seconds. Failed runs or figures: 0.
Figures past a limit: 6, of which 6 on a stretch row.

- term at ss_cold_hv: r_ohm 55.373, stretch miss by 0.373
- term at ff_hot_lv: r_ohm 44.801, stretch miss by 0.199
- term at ss_rclow_hot: r_ohm 44.631, stretch miss by 0.369
- term at ss_rclow_cold: r_ohm 41.935, stretch miss by 3.065
- term at ff_rchigh_cold: r_ohm 55.584, stretch miss by 0.584
- term at ff_rchigh_hot: r_ohm 59.199, stretch miss by 4.199

+----------------+---------+---------+-----------------+--------------------------+
| Corner         | Process | vdd (V) | Temperature (C) | Resistors and capacitors |
+================+=========+=========+=================+==========================+
| ss_cold_hv     | ss      | 1.89    | -40             | high                     |
+----------------+---------+---------+-----------------+--------------------------+
| ff_hot_lv      | ff      | 1.71    | 125             | low                      |
+----------------+---------+---------+-----------------+--------------------------+
| ss_rclow_hot   | ss      | 1.71    | 125             | low                      |
+----------------+---------+---------+-----------------+--------------------------+
| ss_rclow_cold  | ss      | 1.71    | -40             | low                      |
+----------------+---------+---------+-----------------+--------------------------+
| ff_rchigh_cold | ff      | 1.89    | -40             | high                     |
+----------------+---------+---------+-----------------+--------------------------+
| ff_rchigh_hot  | ff      | 1.71    | 125             | high                     |
+----------------+---------+---------+-----------------+--------------------------+

Bench term
----------

Run by ``make crossed-runs`` at commit 80f940b, 3 CPU seconds and 2 s of wall time over 6 corners.

signoff reports: Not a sign-off. Schematic of rx_term; runs in build/crossed/term/spec

+------------+--------------+--------------------------------+--------------------------------+--------------------------------+--------------------------------+--------------------------------+--------------------------------+
| Figure     | Limit        | ss_cold_hv                     | ff_hot_lv                      | ss_rclow_hot                   | ss_rclow_cold                  | ff_rchigh_cold                 | ff_rchigh_hot                  |
+============+==============+================================+================================+================================+================================+================================+================================+
| r_ohm      | 45 to 55     | 55.373 (stretch miss by 0.373) | 44.801 (stretch miss by 0.199) | 44.631 (stretch miss by 0.369) | 41.935 (stretch miss by 3.065) | 55.584 (stretch miss by 0.584) | 59.199 (stretch miss by 4.199) |
+------------+--------------+--------------------------------+--------------------------------+--------------------------------+--------------------------------+--------------------------------+--------------------------------+
| cap_p      |              | 231.41                         | 214.24                         | 239.2                          | 231.64                         | 208.35                         | 216.23                         |
+------------+--------------+--------------------------------+--------------------------------+--------------------------------+--------------------------------+--------------------------------+--------------------------------+
| cap_n      |              | 231.43                         | 214.22                         | 239.2                          | 231.65                         | 208.34                         | 216.2                          |
+------------+--------------+--------------------------------+--------------------------------+--------------------------------+--------------------------------+--------------------------------+--------------------------------+
| pad_cap_ff | at least 200 | 231.41                         | 214.22                         | 239.2                          | 231.64                         | 208.34                         | 216.2                          |
+------------+--------------+--------------------------------+--------------------------------+--------------------------------+--------------------------------+--------------------------------+--------------------------------+

Bench ctle_ac
-------------

Run by ``make crossed-runs`` at commit 80f940b, 5 CPU seconds and 3 s of wall time over 6 corners.

signoff reports: Not a sign-off. Schematic of rx_bias, rx_term, ctle_stage, strongarm; runs in build/crossed/ctle_ac/spec

+-----------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| Figure          | Limit | ss_cold_hv | ff_hot_lv | ss_rclow_hot | ss_rclow_cold | ff_rchigh_cold | ff_rchigh_hot |
+=================+=======+============+===========+==============+===============+================+===============+
| out_cm_v        |       | 1.38       | 1.234     | 1.2361       | 1.21          | 1.4456         | 1.2638        |
+-----------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| pair_out_cm_v   |       | 1.3714     | 1.2149    | 1.1889       | 1.1852        | 1.4388         | 1.2538        |
+-----------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| i_stage_ma      |       | 1.7536     | 2.0044    | 2.0033       | 2.2866        | 1.5222         | 1.4125        |
+-----------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| pair_i_ma       |       | 3.5369     | 4.0892    | 4.2062       | 4.6863        | 3.0676         | 2.8565        |
+-----------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| tail_v          |       | 0.43086    | 0.44833   | 0.35422      | 0.29978       | 0.53864        | 0.47948       |
+-----------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| dc_gain_db      |       | 0.47138    | 0.53384   | 1.9004       | 1.8795        | 0.0034033      | -0.0029782    |
+-----------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| peak_db         |       | 8.6221     | 5.0885    | 5.5143       | 5.854         | 8.1545         | 7.4823        |
+-----------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| pair_dc_gain_db |       | 0.77702    | 0.48885   | 3.2637       | 2.9043        | -0.069566      | -0.29162      |
+-----------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| pair_peak_db    |       | 16.954     | 9.8653    | 10.769       | 11.309        | 16.022         | 14.752        |
+-----------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| peaking_db      |       | 8.1507     | 4.5547    | 3.6139       | 3.9745        | 8.1511         | 7.4852        |
+-----------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| pair_peaking_db |       | 16.177     | 9.3765    | 7.5056       | 8.4051        | 16.092         | 15.044        |
+-----------------+-------+------------+-----------+--------------+---------------+----------------+---------------+

Bench afe_pulse
---------------

Run by ``make crossed-runs`` at commit 80f940b, 60 CPU seconds and 32 s of wall time over 6 corners.

signoff reports: Not a sign-off. Schematic of rx_bias, strongarm, rx_term, ctle_stage; runs in build/crossed/afe_pulse/spec

+------------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| Figure           | Limit | ss_cold_hv | ff_hot_lv | ss_rclow_hot | ss_rclow_cold | ff_rchigh_cold | ff_rchigh_hot |
+==================+=======+============+===========+==============+===============+================+===============+
| pulse_peak_mv    |       | 883.62     | 479.26    | 574.69       | 568.79        | 782.49         | 709.54        |
+------------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| pulse_peak_ns    |       | 6.62       | 6.67      | 6.72         | 6.655         | 6.63           | 6.67          |
+------------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| pre1_mv          |       | 0.012148   | 0.28456   | 3.6472       | 0.17338       | 0.026686       | 0.25298       |
+------------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| post1_mv         |       | -333.41    | 12.345    | 71.538       | 51.893        | -290.64        | -205.51       |
+------------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| post2_mv         |       | -2.6624    | 28.214    | 47.05        | 43.712        | -9.7253        | -26.017       |
+------------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| pda_eye_mv       |       | 483.16     | 308       | 269.09       | 298.86        | 430.05         | 421.99        |
+------------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| pda_phase_ps     |       | -150       | 5         | 0            | 10            | -150           | -130          |
+------------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| pda_width_ps     |       | 435        | 410       | 365          | 395           | 430            | 410           |
+------------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| pda_mid_mv       |       | 403.7      | 307.62    | 262.34       | 298.43        | 351.36         | 340.51        |
+------------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| pda_mid_100ps_mv |       | 405.42     | 258.67    | 186.41       | 249.54        | 358.03         | 315.21        |
+------------------+-------+------------+-----------+--------------+---------------+----------------+---------------+

Bench sampler_timing
--------------------

Run by ``make crossed-runs`` at commit 80f940b, 127 CPU seconds and 66 s of wall time over 6 corners.

signoff reports: Not a sign-off. Schematic of strongarm, sr_latch, demux4; runs in build/crossed/sampler_timing/spec

+-------------+-------+--------------------------+------------------------+--------------------------+--------------------------+------------------------+------------------------+
| Figure      | Limit | ss_cold_hv               | ff_hot_lv              | ss_rclow_hot             | ss_rclow_cold            | ff_rchigh_cold         | ff_rchigh_hot          |
+=============+=======+==========================+========================+==========================+==========================+========================+========================+
| tclk        |       | 1.423e-09                | 1.4211e-09             | 1.4379e-09               | 1.4348e-09..1.4349e-09   | 1.4095e-09..1.4096e-09 | 1.4211e-09             |
+-------------+-------+--------------------------+------------------------+--------------------------+--------------------------+------------------------+------------------------+
| tin         |       | 1.2107e-09..1.6104e-09   | 1.2106e-09..1.6094e-09 | 1.2106e-09..1.6126e-09   | 1.2107e-09..1.6101e-09   | 1.2106e-09..1.6113e-09 | 1.2106e-09..1.6094e-09 |
+-------------+-------+--------------------------+------------------------+--------------------------+--------------------------+------------------------+------------------------+
| qbefore     |       | -1.5409e-06..-1.5373e-06 | 0.0004487..0.00044871  | -1.3001e-05..-1.2969e-05 | -1.0409e-05..-1.0392e-05 | 3.938e-09..9.1695e-09  | 0.0004487..0.00044871  |
+-------------+-------+--------------------------+------------------------+--------------------------+--------------------------+------------------------+------------------------+
| qafter      |       | -3.1237e-07..1.8901      | 0.00044868..1.71       | -6.8308e-06..1.7106      | -5.2101e-06..1.7106      | 6.4723e-09..1.89       | 0.00044868..1.71       |
+-------------+-------+--------------------------+------------------------+--------------------------+--------------------------+------------------------+------------------------+
| tq          |       | 1.6978e-09               | 1.6725e-09             | 1.7713e-09               | 1.7594e-09               | 1.621e-09              | 1.6725e-09             |
+-------------+-------+--------------------------+------------------------+--------------------------+--------------------------+------------------------+------------------------+
| iavg        |       | -0.00011852              | -0.00011815            | -0.00011691              | -0.00010751              | -0.00011667            | -0.00011815            |
+-------------+-------+--------------------------+------------------------+--------------------------+--------------------------+------------------------+------------------------+
| aperture_ps |       | 30.576                   | 28.519                 | 38.467                   | 32.748                   | 23.658                 | 28.519                 |
+-------------+-------+--------------------------+------------------------+--------------------------+--------------------------+------------------------+------------------------+
| clk_to_q_ps |       | 274.75                   | 251.32                 | 333.41                   | 324.48                   | 211.48                 | 251.32                 |
+-------------+-------+--------------------------+------------------------+--------------------------+--------------------------+------------------------+------------------------+
| i_avg_ua    |       | 118.52                   | 118.15                 | 116.91                   | 107.51                   | 116.67                 | 118.15                 |
+-------------+-------+--------------------------+------------------------+--------------------------+--------------------------+------------------------+------------------------+

Bench demux
-----------

Run by ``make crossed-runs`` at commit 80f940b, 1299 CPU seconds and 651 s of wall time over 6 corners.

signoff reports: Not a sign-off. Schematic of clkdiv, demux4; runs in build/crossed/demux/spec

+-----------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| Figure          | Limit | ss_cold_hv | ff_hot_lv | ss_rclow_hot | ss_rclow_cold | ff_rchigh_cold | ff_rchigh_hot |
+=================+=======+============+===========+==============+===============+================+===============+
| word_errors     |       | 0          | 0         | 0            | 0             | 0              | 0             |
+-----------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| words_checked   |       | 64         | 64        | 64           | 64            | 64             | 64            |
+-----------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| ld_high_ns      |       | 1.0167     | 1.0206    | 1.039        | 1.0243        | 0.99945        | 1.0206        |
+-----------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| clk250_delay_ps |       | 483.52     | 411.08    | 602          | 596.36        | 345.07         | 411.08        |
+-----------------+-------+------------+-----------+--------------+---------------+----------------+---------------+
| i_avg_ua        |       | 1041.8     | 1016.9    | 982.31       | 933.74        | 1048.5         | 1016.9        |
+-----------------+-------+------------+-----------+--------------+---------------+----------------+---------------+

Bench pi
--------

Run by ``make crossed-runs`` at commit 80f940b, 798 CPU seconds and 402 s of wall time over 6 corners.

signoff reports: Not a sign-off. Schematic of clkbuf, c2mos, rx_bias, strongarm; runs in build/crossed/pi/spec

+---------------------+------------+------------+-----------+--------------+---------------+----------------+---------------+
| Figure              | Limit      | ss_cold_hv | ff_hot_lv | ss_rclow_hot | ss_rclow_cold | ff_rchigh_cold | ff_rchigh_hot |
+=====================+============+============+===========+==============+===============+================+===============+
| monotonic           | at least 1 | 1          | 1         | 1            | 1             | 1              | 1             |
+---------------------+------------+------------+-----------+--------------+---------------+----------------+---------------+
| inl_deg             | at most 20 | 1.499      | 3.442     | 6.147        | 3.947         | 2.407          | 2.221         |
+---------------------+------------+------------+-----------+--------------+---------------+----------------+---------------+
| step_max_ps         | at most 50 | 35.894     | 38.676    | 45.792       | 39.397        | 34.779         | 37.733        |
+---------------------+------------+------------+-----------+--------------+---------------+----------------+---------------+
| step_min_ps         |            | 28.959     | 25        | 20.35        | 23.451        | 24.847         | 28.496        |
+---------------------+------------+------------+-----------+--------------+---------------+----------------+---------------+
| turns               |            | 1          | 1         | 1            | 1             | 1              | 1             |
+---------------------+------------+------------+-----------+--------------+---------------+----------------+---------------+
| delay_code0_ps      |            | 758.79     | 670.72    | 799.47       | 751.73        | 645.34         | 768.18        |
+---------------------+------------+------------+-----------+--------------+---------------+----------------+---------------+
| dcd_ps              |            | -12.42     | -12.25    | -15.57       | -15.22        | -9.83          | -12.83        |
+---------------------+------------+------------+-----------+--------------+---------------+----------------+---------------+
| clk_slope_v_per_ns  |            | 24.96      | 21.94     | 17.98        | 18.36         | 30.89          | 20.64         |
+---------------------+------------+------------+-----------+--------------+---------------+----------------+---------------+
| pi_slope_v_per_ns   |            | 1.64       | 1.47      | 1.35         | 1.69          | 1.57           | 1.16          |
+---------------------+------------+------------+-----------+--------------+---------------+----------------+---------------+
| control_to_clock_ps |            | 2865.2     | 2243.7    | 2621.8       | 2549.9        | 2602.1         | 2783.2        |
+---------------------+------------+------------+-----------+--------------+---------------+----------------+---------------+
| cpu_s               |            | 142.4      | 141.6     | 149.4        | 125.9         | 125            | 106.4         |
+---------------------+------------+------------+-----------+--------------+---------------+----------------+---------------+

Bench pi_cell
-------------

Run by ``make crossed-runs`` at commit 80f940b, 601 CPU seconds and 302 s of wall time over 6 corners.

signoff reports: Not a sign-off. Configured netlists; runs in build/crossed/pi_cell/spec

+----------------+------------+------------+-----------+--------------+---------------+----------------+---------------+
| Figure         | Limit      | ss_cold_hv | ff_hot_lv | ss_rclow_hot | ss_rclow_cold | ff_rchigh_cold | ff_rchigh_hot |
+================+============+============+===========+==============+===============+================+===============+
| monotonic      |            | 1          | 1         | 1            | 1             | 1              | 1             |
+----------------+------------+------------+-----------+--------------+---------------+----------------+---------------+
| inl_deg        |            | 3.054      | 4.859     | 8.132        | 5.64          | 1.984          | 3.512         |
+----------------+------------+------------+-----------+--------------+---------------+----------------+---------------+
| step_max_ps    | at most 50 | 38.333     | 40.252    | 49.621       | 41.907        | 36             | 40.51         |
+----------------+------------+------------+-----------+--------------+---------------+----------------+---------------+
| step_min_ps    |            | 25.725     | 22.75     | 17.811       | 20.472        | 27.055         | 25.404        |
+----------------+------------+------------+-----------+--------------+---------------+----------------+---------------+
| delay_code0_ps |            | 416.72     | 345.33    | 377.86       | 370.96        | 385.19         | 412.63        |
+----------------+------------+------------+-----------+--------------+---------------+----------------+---------------+
| cpu_s          |            | 94.8       | 93.3      | 93.1         | 103.1         | 111.8          | 98.6          |
+----------------+------------+------------+-----------+--------------+---------------+----------------+---------------+

Bench pi_step
-------------

Run by ``make crossed-pi-step`` at commit c2775c8, 609 CPU seconds and 608 s of wall time over 1 corner.

signoff reports: Not a sign-off. Schematic of rx_bias, clkbuf, c2mos, clkdiv, strongarm; runs in build/crossed/pi_step/spec

+-----------------+--------------+--------------+
| Figure          | Limit        | ss_rclow_hot |
+=================+==============+==============+
| min_pulse_ps    | at least 400 | 421.6        |
+-----------------+--------------+--------------+
| divider_slips   | at most 0    | 0            |
+-----------------+--------------+--------------+
| steps_applied   |              | 384          |
+-----------------+--------------+--------------+
| updates_applied |              | 608          |
+-----------------+--------------+--------------+
| instants        |              | 32           |
+-----------------+--------------+--------------+
| cpu_s           |              | 603.8        |
+-----------------+--------------+--------------+
