# Jitter tolerance against SJ frequency

Made by `make jtol` at commit 2a56dfe (with changes not yet committed). The figures come from the model, built at each corner from the block simulations of the same run, with the drawn interpolator's extracted netlist (wiring capacitance) and the other blocks as schematics (ctle_stage, rx_bias, rx_term, sr_latch and 4 more, strongarm).

| SJ frequency | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0.1 MHz | failed (pad_delay_ns=6.497, slicer_delay_ns=6.643, crossing_spread_ps=33.61, pulse_main_mv=346.2, pulse_pre1_mv=0.03848, pulse_post1_mv=-66.79, pda_eye_mv=433.6, aperture_ps=29.9, code0_delay_ps=713.2, dcd_ps=-11.95, clk_slope_v_per_ns=24.37, pi_slope_v_per_ns=1.598, clk125_skew_ps=-14.71, load_to_word_ps=398, capture_after_load_ps=2427, control_to_clock_ps=2540, placement_data_code=12, placement_edge_code=20, placement_error_ps=1.027, pulse_cpu_s=2.268, clockpath_cpu_s=131.3, timing_cpu_s=20.65, aperture_cpu_s=16.68, blocks_cpu_s=170.9, jtol_uipp=1.625, ssc_log10_ber=-40, lock_time_us=1.173, budget_isi_ps=46.09, budget_loop_ps=146.5, budget_spacing_ps=6.789 and 29 more) | failed (pad_delay_ns=6.497, slicer_delay_ns=6.678, crossing_spread_ps=49.69, pulse_main_mv=481.4, pulse_pre1_mv=0.2611, pulse_post1_mv=-100.9, pda_eye_mv=601.6, aperture_ps=38.47, code0_delay_ps=901.7, dcd_ps=-16.48, clk_slope_v_per_ns=16.97, pi_slope_v_per_ns=1.135, clk125_skew_ps=-17.96, load_to_word_ps=560.2, capture_after_load_ps=2579, control_to_clock_ps=3161, placement_data_code=7, placement_edge_code=15, placement_error_ps=-0.2443, pulse_cpu_s=1.509, clockpath_cpu_s=133, timing_cpu_s=24.66, aperture_cpu_s=16.88, blocks_cpu_s=176, jtol_uipp=1.625, ssc_log10_ber=-40, lock_time_us=1.189, budget_isi_ps=63.35, budget_loop_ps=174, budget_spacing_ps=8.308 and 29 more) | failed (pad_delay_ns=6.497, slicer_delay_ns=6.642, crossing_spread_ps=41.81, pulse_main_mv=496.5, pulse_pre1_mv=0.04102, pulse_post1_mv=-151.3, pda_eye_mv=556.5, aperture_ps=32.75, code0_delay_ps=857.1, dcd_ps=-15.79, clk_slope_v_per_ns=17.86, pi_slope_v_per_ns=1.412, clk125_skew_ps=-17.93, load_to_word_ps=542.4, capture_after_load_ps=2559, control_to_clock_ps=2962, placement_data_code=23, placement_edge_code=31, placement_error_ps=-4.465, pulse_cpu_s=1.527, clockpath_cpu_s=129.6, timing_cpu_s=34.69, aperture_cpu_s=18.7, blocks_cpu_s=184.5, jtol_uipp=1.625, ssc_log10_ber=-40, lock_time_us=1.189, budget_isi_ps=50.1, budget_loop_ps=223.1, budget_spacing_ps=8.914 and 29 more) | failed (pad_delay_ns=6.492, slicer_delay_ns=6.63, crossing_spread_ps=35.98, pulse_main_mv=238.5, pulse_pre1_mv=0.01781, pulse_post1_mv=-11.05, pda_eye_mv=332.5, aperture_ps=23.66, code0_delay_ps=545.9, dcd_ps=-9.487, clk_slope_v_per_ns=31.51, pi_slope_v_per_ns=1.834, clk125_skew_ps=-12.74, load_to_word_ps=293.9, capture_after_load_ps=2328, control_to_clock_ps=2157, placement_data_code=1, placement_edge_code=9, placement_error_ps=0.03984, pulse_cpu_s=1.842, clockpath_cpu_s=105.6, timing_cpu_s=39.72, aperture_cpu_s=22.54, blocks_cpu_s=169.7, jtol_uipp=1.594, ssc_log10_ber=-40, lock_time_us=1.172, budget_isi_ps=56.05, budget_loop_ps=155.6, budget_spacing_ps=5.902 and 29 more) |
| 0.2 MHz | failed (pad_delay_ns=6.497, slicer_delay_ns=6.643, crossing_spread_ps=33.61, pulse_main_mv=346.2, pulse_pre1_mv=0.03848, pulse_post1_mv=-66.79, pda_eye_mv=433.6, aperture_ps=29.9, code0_delay_ps=713.2, dcd_ps=-11.95, clk_slope_v_per_ns=24.37, pi_slope_v_per_ns=1.598, clk125_skew_ps=-14.71, load_to_word_ps=398, capture_after_load_ps=2427, control_to_clock_ps=2540, placement_data_code=12, placement_edge_code=20, placement_error_ps=1.027, pulse_cpu_s=2.268, clockpath_cpu_s=131.3, timing_cpu_s=20.65, aperture_cpu_s=16.68, blocks_cpu_s=170.9, jtol_uipp=1.625, ssc_log10_ber=-40, lock_time_us=1.173, budget_isi_ps=46.09, budget_loop_ps=146.5, budget_spacing_ps=6.789 and 29 more) | failed (pad_delay_ns=6.497, slicer_delay_ns=6.678, crossing_spread_ps=49.69, pulse_main_mv=481.4, pulse_pre1_mv=0.2611, pulse_post1_mv=-100.9, pda_eye_mv=601.6, aperture_ps=38.47, code0_delay_ps=901.7, dcd_ps=-16.48, clk_slope_v_per_ns=16.97, pi_slope_v_per_ns=1.135, clk125_skew_ps=-17.96, load_to_word_ps=560.2, capture_after_load_ps=2579, control_to_clock_ps=3161, placement_data_code=7, placement_edge_code=15, placement_error_ps=-0.2443, pulse_cpu_s=1.509, clockpath_cpu_s=133, timing_cpu_s=24.66, aperture_cpu_s=16.88, blocks_cpu_s=176, jtol_uipp=1.625, ssc_log10_ber=-40, lock_time_us=1.189, budget_isi_ps=63.35, budget_loop_ps=174, budget_spacing_ps=8.308 and 29 more) | failed (pad_delay_ns=6.497, slicer_delay_ns=6.642, crossing_spread_ps=41.81, pulse_main_mv=496.5, pulse_pre1_mv=0.04102, pulse_post1_mv=-151.3, pda_eye_mv=556.5, aperture_ps=32.75, code0_delay_ps=857.1, dcd_ps=-15.79, clk_slope_v_per_ns=17.86, pi_slope_v_per_ns=1.412, clk125_skew_ps=-17.93, load_to_word_ps=542.4, capture_after_load_ps=2559, control_to_clock_ps=2962, placement_data_code=23, placement_edge_code=31, placement_error_ps=-4.465, pulse_cpu_s=1.527, clockpath_cpu_s=129.6, timing_cpu_s=34.69, aperture_cpu_s=18.7, blocks_cpu_s=184.5, jtol_uipp=1.625, ssc_log10_ber=-40, lock_time_us=1.189, budget_isi_ps=50.1, budget_loop_ps=223.1, budget_spacing_ps=8.914 and 29 more) | failed (pad_delay_ns=6.492, slicer_delay_ns=6.63, crossing_spread_ps=35.98, pulse_main_mv=238.5, pulse_pre1_mv=0.01781, pulse_post1_mv=-11.05, pda_eye_mv=332.5, aperture_ps=23.66, code0_delay_ps=545.9, dcd_ps=-9.487, clk_slope_v_per_ns=31.51, pi_slope_v_per_ns=1.834, clk125_skew_ps=-12.74, load_to_word_ps=293.9, capture_after_load_ps=2328, control_to_clock_ps=2157, placement_data_code=1, placement_edge_code=9, placement_error_ps=0.03984, pulse_cpu_s=1.842, clockpath_cpu_s=105.6, timing_cpu_s=39.72, aperture_cpu_s=22.54, blocks_cpu_s=169.7, jtol_uipp=1.594, ssc_log10_ber=-40, lock_time_us=1.172, budget_isi_ps=56.05, budget_loop_ps=155.6, budget_spacing_ps=5.902 and 29 more) |
| 0.5 MHz | failed (pad_delay_ns=6.497, slicer_delay_ns=6.643, crossing_spread_ps=33.61, pulse_main_mv=346.2, pulse_pre1_mv=0.03848, pulse_post1_mv=-66.79, pda_eye_mv=433.6, aperture_ps=29.9, code0_delay_ps=713.2, dcd_ps=-11.95, clk_slope_v_per_ns=24.37, pi_slope_v_per_ns=1.598, clk125_skew_ps=-14.71, load_to_word_ps=398, capture_after_load_ps=2427, control_to_clock_ps=2540, placement_data_code=12, placement_edge_code=20, placement_error_ps=1.027, pulse_cpu_s=2.268, clockpath_cpu_s=131.3, timing_cpu_s=20.65, aperture_cpu_s=16.68, blocks_cpu_s=170.9, jtol_uipp=1.625, ssc_log10_ber=-40, lock_time_us=1.173, budget_isi_ps=46.09, budget_loop_ps=146.5, budget_spacing_ps=6.789 and 29 more) | failed (pad_delay_ns=6.497, slicer_delay_ns=6.678, crossing_spread_ps=49.69, pulse_main_mv=481.4, pulse_pre1_mv=0.2611, pulse_post1_mv=-100.9, pda_eye_mv=601.6, aperture_ps=38.47, code0_delay_ps=901.7, dcd_ps=-16.48, clk_slope_v_per_ns=16.97, pi_slope_v_per_ns=1.135, clk125_skew_ps=-17.96, load_to_word_ps=560.2, capture_after_load_ps=2579, control_to_clock_ps=3161, placement_data_code=7, placement_edge_code=15, placement_error_ps=-0.2443, pulse_cpu_s=1.509, clockpath_cpu_s=133, timing_cpu_s=24.66, aperture_cpu_s=16.88, blocks_cpu_s=176, jtol_uipp=1.625, ssc_log10_ber=-40, lock_time_us=1.189, budget_isi_ps=63.35, budget_loop_ps=174, budget_spacing_ps=8.308 and 29 more) | failed (pad_delay_ns=6.497, slicer_delay_ns=6.642, crossing_spread_ps=41.81, pulse_main_mv=496.5, pulse_pre1_mv=0.04102, pulse_post1_mv=-151.3, pda_eye_mv=556.5, aperture_ps=32.75, code0_delay_ps=857.1, dcd_ps=-15.79, clk_slope_v_per_ns=17.86, pi_slope_v_per_ns=1.412, clk125_skew_ps=-17.93, load_to_word_ps=542.4, capture_after_load_ps=2559, control_to_clock_ps=2962, placement_data_code=23, placement_edge_code=31, placement_error_ps=-4.465, pulse_cpu_s=1.527, clockpath_cpu_s=129.6, timing_cpu_s=34.69, aperture_cpu_s=18.7, blocks_cpu_s=184.5, jtol_uipp=1.625, ssc_log10_ber=-40, lock_time_us=1.189, budget_isi_ps=50.1, budget_loop_ps=223.1, budget_spacing_ps=8.914 and 29 more) | failed (pad_delay_ns=6.492, slicer_delay_ns=6.63, crossing_spread_ps=35.98, pulse_main_mv=238.5, pulse_pre1_mv=0.01781, pulse_post1_mv=-11.05, pda_eye_mv=332.5, aperture_ps=23.66, code0_delay_ps=545.9, dcd_ps=-9.487, clk_slope_v_per_ns=31.51, pi_slope_v_per_ns=1.834, clk125_skew_ps=-12.74, load_to_word_ps=293.9, capture_after_load_ps=2328, control_to_clock_ps=2157, placement_data_code=1, placement_edge_code=9, placement_error_ps=0.03984, pulse_cpu_s=1.842, clockpath_cpu_s=105.6, timing_cpu_s=39.72, aperture_cpu_s=22.54, blocks_cpu_s=169.7, jtol_uipp=1.594, ssc_log10_ber=-40, lock_time_us=1.172, budget_isi_ps=56.05, budget_loop_ps=155.6, budget_spacing_ps=5.902 and 29 more) |
| 1 MHz | failed (pad_delay_ns=6.497, slicer_delay_ns=6.643, crossing_spread_ps=33.61, pulse_main_mv=346.2, pulse_pre1_mv=0.03848, pulse_post1_mv=-66.79, pda_eye_mv=433.6, aperture_ps=29.9, code0_delay_ps=713.2, dcd_ps=-11.95, clk_slope_v_per_ns=24.37, pi_slope_v_per_ns=1.598, clk125_skew_ps=-14.71, load_to_word_ps=398, capture_after_load_ps=2427, control_to_clock_ps=2540, placement_data_code=12, placement_edge_code=20, placement_error_ps=1.027, pulse_cpu_s=2.268, clockpath_cpu_s=131.3, timing_cpu_s=20.65, aperture_cpu_s=16.68, blocks_cpu_s=170.9, jtol_uipp=1.625, ssc_log10_ber=-40, lock_time_us=1.173, budget_isi_ps=46.09, budget_loop_ps=146.5, budget_spacing_ps=6.789 and 29 more) | failed (pad_delay_ns=6.497, slicer_delay_ns=6.678, crossing_spread_ps=49.69, pulse_main_mv=481.4, pulse_pre1_mv=0.2611, pulse_post1_mv=-100.9, pda_eye_mv=601.6, aperture_ps=38.47, code0_delay_ps=901.7, dcd_ps=-16.48, clk_slope_v_per_ns=16.97, pi_slope_v_per_ns=1.135, clk125_skew_ps=-17.96, load_to_word_ps=560.2, capture_after_load_ps=2579, control_to_clock_ps=3161, placement_data_code=7, placement_edge_code=15, placement_error_ps=-0.2443, pulse_cpu_s=1.509, clockpath_cpu_s=133, timing_cpu_s=24.66, aperture_cpu_s=16.88, blocks_cpu_s=176, jtol_uipp=1.625, ssc_log10_ber=-40, lock_time_us=1.189, budget_isi_ps=63.35, budget_loop_ps=174, budget_spacing_ps=8.308 and 29 more) | failed (pad_delay_ns=6.497, slicer_delay_ns=6.642, crossing_spread_ps=41.81, pulse_main_mv=496.5, pulse_pre1_mv=0.04102, pulse_post1_mv=-151.3, pda_eye_mv=556.5, aperture_ps=32.75, code0_delay_ps=857.1, dcd_ps=-15.79, clk_slope_v_per_ns=17.86, pi_slope_v_per_ns=1.412, clk125_skew_ps=-17.93, load_to_word_ps=542.4, capture_after_load_ps=2559, control_to_clock_ps=2962, placement_data_code=23, placement_edge_code=31, placement_error_ps=-4.465, pulse_cpu_s=1.527, clockpath_cpu_s=129.6, timing_cpu_s=34.69, aperture_cpu_s=18.7, blocks_cpu_s=184.5, jtol_uipp=1.625, ssc_log10_ber=-40, lock_time_us=1.189, budget_isi_ps=50.1, budget_loop_ps=223.1, budget_spacing_ps=8.914 and 29 more) | failed (pad_delay_ns=6.492, slicer_delay_ns=6.63, crossing_spread_ps=35.98, pulse_main_mv=238.5, pulse_pre1_mv=0.01781, pulse_post1_mv=-11.05, pda_eye_mv=332.5, aperture_ps=23.66, code0_delay_ps=545.9, dcd_ps=-9.487, clk_slope_v_per_ns=31.51, pi_slope_v_per_ns=1.834, clk125_skew_ps=-12.74, load_to_word_ps=293.9, capture_after_load_ps=2328, control_to_clock_ps=2157, placement_data_code=1, placement_edge_code=9, placement_error_ps=0.03984, pulse_cpu_s=1.842, clockpath_cpu_s=105.6, timing_cpu_s=39.72, aperture_cpu_s=22.54, blocks_cpu_s=169.7, jtol_uipp=1.594, ssc_log10_ber=-40, lock_time_us=1.172, budget_isi_ps=56.05, budget_loop_ps=155.6, budget_spacing_ps=5.902 and 29 more) |
| 2 MHz | failed (pad_delay_ns=6.497, slicer_delay_ns=6.643, crossing_spread_ps=33.61, pulse_main_mv=346.2, pulse_pre1_mv=0.03848, pulse_post1_mv=-66.79, pda_eye_mv=433.6, aperture_ps=29.9, code0_delay_ps=713.2, dcd_ps=-11.95, clk_slope_v_per_ns=24.37, pi_slope_v_per_ns=1.598, clk125_skew_ps=-14.71, load_to_word_ps=398, capture_after_load_ps=2427, control_to_clock_ps=2540, placement_data_code=12, placement_edge_code=20, placement_error_ps=1.027, pulse_cpu_s=2.268, clockpath_cpu_s=131.3, timing_cpu_s=20.65, aperture_cpu_s=16.68, blocks_cpu_s=170.9, jtol_uipp=1.625, ssc_log10_ber=-40, lock_time_us=1.173, budget_isi_ps=46.09, budget_loop_ps=146.5, budget_spacing_ps=6.789 and 29 more) | failed (pad_delay_ns=6.497, slicer_delay_ns=6.678, crossing_spread_ps=49.69, pulse_main_mv=481.4, pulse_pre1_mv=0.2611, pulse_post1_mv=-100.9, pda_eye_mv=601.6, aperture_ps=38.47, code0_delay_ps=901.7, dcd_ps=-16.48, clk_slope_v_per_ns=16.97, pi_slope_v_per_ns=1.135, clk125_skew_ps=-17.96, load_to_word_ps=560.2, capture_after_load_ps=2579, control_to_clock_ps=3161, placement_data_code=7, placement_edge_code=15, placement_error_ps=-0.2443, pulse_cpu_s=1.509, clockpath_cpu_s=133, timing_cpu_s=24.66, aperture_cpu_s=16.88, blocks_cpu_s=176, jtol_uipp=1.625, ssc_log10_ber=-40, lock_time_us=1.189, budget_isi_ps=63.35, budget_loop_ps=174, budget_spacing_ps=8.308 and 29 more) | failed (pad_delay_ns=6.497, slicer_delay_ns=6.642, crossing_spread_ps=41.81, pulse_main_mv=496.5, pulse_pre1_mv=0.04102, pulse_post1_mv=-151.3, pda_eye_mv=556.5, aperture_ps=32.75, code0_delay_ps=857.1, dcd_ps=-15.79, clk_slope_v_per_ns=17.86, pi_slope_v_per_ns=1.412, clk125_skew_ps=-17.93, load_to_word_ps=542.4, capture_after_load_ps=2559, control_to_clock_ps=2962, placement_data_code=23, placement_edge_code=31, placement_error_ps=-4.465, pulse_cpu_s=1.527, clockpath_cpu_s=129.6, timing_cpu_s=34.69, aperture_cpu_s=18.7, blocks_cpu_s=184.5, jtol_uipp=1.625, ssc_log10_ber=-40, lock_time_us=1.189, budget_isi_ps=50.1, budget_loop_ps=223.1, budget_spacing_ps=8.914 and 29 more) | failed (pad_delay_ns=6.492, slicer_delay_ns=6.63, crossing_spread_ps=35.98, pulse_main_mv=238.5, pulse_pre1_mv=0.01781, pulse_post1_mv=-11.05, pda_eye_mv=332.5, aperture_ps=23.66, code0_delay_ps=545.9, dcd_ps=-9.487, clk_slope_v_per_ns=31.51, pi_slope_v_per_ns=1.834, clk125_skew_ps=-12.74, load_to_word_ps=293.9, capture_after_load_ps=2328, control_to_clock_ps=2157, placement_data_code=1, placement_edge_code=9, placement_error_ps=0.03984, pulse_cpu_s=1.842, clockpath_cpu_s=105.6, timing_cpu_s=39.72, aperture_cpu_s=22.54, blocks_cpu_s=169.7, jtol_uipp=1.594, ssc_log10_ber=-40, lock_time_us=1.172, budget_isi_ps=56.05, budget_loop_ps=155.6, budget_spacing_ps=5.902 and 29 more) |
| 5 MHz | failed (pad_delay_ns=6.497, slicer_delay_ns=6.643, crossing_spread_ps=33.61, pulse_main_mv=346.2, pulse_pre1_mv=0.03848, pulse_post1_mv=-66.79, pda_eye_mv=433.6, aperture_ps=29.9, code0_delay_ps=713.2, dcd_ps=-11.95, clk_slope_v_per_ns=24.37, pi_slope_v_per_ns=1.598, clk125_skew_ps=-14.71, load_to_word_ps=398, capture_after_load_ps=2427, control_to_clock_ps=2540, placement_data_code=12, placement_edge_code=20, placement_error_ps=1.027, pulse_cpu_s=2.268, clockpath_cpu_s=131.3, timing_cpu_s=20.65, aperture_cpu_s=16.68, blocks_cpu_s=170.9, jtol_uipp=1.625, ssc_log10_ber=-40, lock_time_us=1.173, budget_isi_ps=46.09, budget_loop_ps=146.5, budget_spacing_ps=6.789 and 29 more) | failed (pad_delay_ns=6.497, slicer_delay_ns=6.678, crossing_spread_ps=49.69, pulse_main_mv=481.4, pulse_pre1_mv=0.2611, pulse_post1_mv=-100.9, pda_eye_mv=601.6, aperture_ps=38.47, code0_delay_ps=901.7, dcd_ps=-16.48, clk_slope_v_per_ns=16.97, pi_slope_v_per_ns=1.135, clk125_skew_ps=-17.96, load_to_word_ps=560.2, capture_after_load_ps=2579, control_to_clock_ps=3161, placement_data_code=7, placement_edge_code=15, placement_error_ps=-0.2443, pulse_cpu_s=1.509, clockpath_cpu_s=133, timing_cpu_s=24.66, aperture_cpu_s=16.88, blocks_cpu_s=176, jtol_uipp=1.625, ssc_log10_ber=-40, lock_time_us=1.189, budget_isi_ps=63.35, budget_loop_ps=174, budget_spacing_ps=8.308 and 29 more) | failed (pad_delay_ns=6.497, slicer_delay_ns=6.642, crossing_spread_ps=41.81, pulse_main_mv=496.5, pulse_pre1_mv=0.04102, pulse_post1_mv=-151.3, pda_eye_mv=556.5, aperture_ps=32.75, code0_delay_ps=857.1, dcd_ps=-15.79, clk_slope_v_per_ns=17.86, pi_slope_v_per_ns=1.412, clk125_skew_ps=-17.93, load_to_word_ps=542.4, capture_after_load_ps=2559, control_to_clock_ps=2962, placement_data_code=23, placement_edge_code=31, placement_error_ps=-4.465, pulse_cpu_s=1.527, clockpath_cpu_s=129.6, timing_cpu_s=34.69, aperture_cpu_s=18.7, blocks_cpu_s=184.5, jtol_uipp=1.625, ssc_log10_ber=-40, lock_time_us=1.189, budget_isi_ps=50.1, budget_loop_ps=223.1, budget_spacing_ps=8.914 and 29 more) | failed (pad_delay_ns=6.492, slicer_delay_ns=6.63, crossing_spread_ps=35.98, pulse_main_mv=238.5, pulse_pre1_mv=0.01781, pulse_post1_mv=-11.05, pda_eye_mv=332.5, aperture_ps=23.66, code0_delay_ps=545.9, dcd_ps=-9.487, clk_slope_v_per_ns=31.51, pi_slope_v_per_ns=1.834, clk125_skew_ps=-12.74, load_to_word_ps=293.9, capture_after_load_ps=2328, control_to_clock_ps=2157, placement_data_code=1, placement_edge_code=9, placement_error_ps=0.03984, pulse_cpu_s=1.842, clockpath_cpu_s=105.6, timing_cpu_s=39.72, aperture_cpu_s=22.54, blocks_cpu_s=169.7, jtol_uipp=1.594, ssc_log10_ber=-40, lock_time_us=1.172, budget_isi_ps=56.05, budget_loop_ps=155.6, budget_spacing_ps=5.902 and 29 more) |
| 10 MHz | failed (pad_delay_ns=6.497, slicer_delay_ns=6.643, crossing_spread_ps=33.61, pulse_main_mv=346.2, pulse_pre1_mv=0.03848, pulse_post1_mv=-66.79, pda_eye_mv=433.6, aperture_ps=29.9, code0_delay_ps=713.2, dcd_ps=-11.95, clk_slope_v_per_ns=24.37, pi_slope_v_per_ns=1.598, clk125_skew_ps=-14.71, load_to_word_ps=398, capture_after_load_ps=2427, control_to_clock_ps=2540, placement_data_code=12, placement_edge_code=20, placement_error_ps=1.027, pulse_cpu_s=2.268, clockpath_cpu_s=131.3, timing_cpu_s=20.65, aperture_cpu_s=16.68, blocks_cpu_s=170.9, jtol_uipp=1.625, ssc_log10_ber=-40, lock_time_us=1.173, budget_isi_ps=46.09, budget_loop_ps=146.5, budget_spacing_ps=6.789 and 29 more) | failed (pad_delay_ns=6.497, slicer_delay_ns=6.678, crossing_spread_ps=49.69, pulse_main_mv=481.4, pulse_pre1_mv=0.2611, pulse_post1_mv=-100.9, pda_eye_mv=601.6, aperture_ps=38.47, code0_delay_ps=901.7, dcd_ps=-16.48, clk_slope_v_per_ns=16.97, pi_slope_v_per_ns=1.135, clk125_skew_ps=-17.96, load_to_word_ps=560.2, capture_after_load_ps=2579, control_to_clock_ps=3161, placement_data_code=7, placement_edge_code=15, placement_error_ps=-0.2443, pulse_cpu_s=1.509, clockpath_cpu_s=133, timing_cpu_s=24.66, aperture_cpu_s=16.88, blocks_cpu_s=176, jtol_uipp=1.625, ssc_log10_ber=-40, lock_time_us=1.189, budget_isi_ps=63.35, budget_loop_ps=174, budget_spacing_ps=8.308 and 29 more) | failed (pad_delay_ns=6.497, slicer_delay_ns=6.642, crossing_spread_ps=41.81, pulse_main_mv=496.5, pulse_pre1_mv=0.04102, pulse_post1_mv=-151.3, pda_eye_mv=556.5, aperture_ps=32.75, code0_delay_ps=857.1, dcd_ps=-15.79, clk_slope_v_per_ns=17.86, pi_slope_v_per_ns=1.412, clk125_skew_ps=-17.93, load_to_word_ps=542.4, capture_after_load_ps=2559, control_to_clock_ps=2962, placement_data_code=23, placement_edge_code=31, placement_error_ps=-4.465, pulse_cpu_s=1.527, clockpath_cpu_s=129.6, timing_cpu_s=34.69, aperture_cpu_s=18.7, blocks_cpu_s=184.5, jtol_uipp=1.625, ssc_log10_ber=-40, lock_time_us=1.189, budget_isi_ps=50.1, budget_loop_ps=223.1, budget_spacing_ps=8.914 and 29 more) | failed (pad_delay_ns=6.492, slicer_delay_ns=6.63, crossing_spread_ps=35.98, pulse_main_mv=238.5, pulse_pre1_mv=0.01781, pulse_post1_mv=-11.05, pda_eye_mv=332.5, aperture_ps=23.66, code0_delay_ps=545.9, dcd_ps=-9.487, clk_slope_v_per_ns=31.51, pi_slope_v_per_ns=1.834, clk125_skew_ps=-12.74, load_to_word_ps=293.9, capture_after_load_ps=2328, control_to_clock_ps=2157, placement_data_code=1, placement_edge_code=9, placement_error_ps=0.03984, pulse_cpu_s=1.842, clockpath_cpu_s=105.6, timing_cpu_s=39.72, aperture_cpu_s=22.54, blocks_cpu_s=169.7, jtol_uipp=1.594, ssc_log10_ber=-40, lock_time_us=1.172, budget_isi_ps=56.05, budget_loop_ps=155.6, budget_spacing_ps=5.902 and 29 more) |
| 20 MHz | failed (pad_delay_ns=6.497, slicer_delay_ns=6.643, crossing_spread_ps=33.61, pulse_main_mv=346.2, pulse_pre1_mv=0.03848, pulse_post1_mv=-66.79, pda_eye_mv=433.6, aperture_ps=29.9, code0_delay_ps=713.2, dcd_ps=-11.95, clk_slope_v_per_ns=24.37, pi_slope_v_per_ns=1.598, clk125_skew_ps=-14.71, load_to_word_ps=398, capture_after_load_ps=2427, control_to_clock_ps=2540, placement_data_code=12, placement_edge_code=20, placement_error_ps=1.027, pulse_cpu_s=2.268, clockpath_cpu_s=131.3, timing_cpu_s=20.65, aperture_cpu_s=16.68, blocks_cpu_s=170.9, jtol_uipp=1.625, ssc_log10_ber=-40, lock_time_us=1.173, budget_isi_ps=46.09, budget_loop_ps=146.5, budget_spacing_ps=6.789 and 29 more) | failed (pad_delay_ns=6.497, slicer_delay_ns=6.678, crossing_spread_ps=49.69, pulse_main_mv=481.4, pulse_pre1_mv=0.2611, pulse_post1_mv=-100.9, pda_eye_mv=601.6, aperture_ps=38.47, code0_delay_ps=901.7, dcd_ps=-16.48, clk_slope_v_per_ns=16.97, pi_slope_v_per_ns=1.135, clk125_skew_ps=-17.96, load_to_word_ps=560.2, capture_after_load_ps=2579, control_to_clock_ps=3161, placement_data_code=7, placement_edge_code=15, placement_error_ps=-0.2443, pulse_cpu_s=1.509, clockpath_cpu_s=133, timing_cpu_s=24.66, aperture_cpu_s=16.88, blocks_cpu_s=176, jtol_uipp=1.625, ssc_log10_ber=-40, lock_time_us=1.189, budget_isi_ps=63.35, budget_loop_ps=174, budget_spacing_ps=8.308 and 29 more) | failed (pad_delay_ns=6.497, slicer_delay_ns=6.642, crossing_spread_ps=41.81, pulse_main_mv=496.5, pulse_pre1_mv=0.04102, pulse_post1_mv=-151.3, pda_eye_mv=556.5, aperture_ps=32.75, code0_delay_ps=857.1, dcd_ps=-15.79, clk_slope_v_per_ns=17.86, pi_slope_v_per_ns=1.412, clk125_skew_ps=-17.93, load_to_word_ps=542.4, capture_after_load_ps=2559, control_to_clock_ps=2962, placement_data_code=23, placement_edge_code=31, placement_error_ps=-4.465, pulse_cpu_s=1.527, clockpath_cpu_s=129.6, timing_cpu_s=34.69, aperture_cpu_s=18.7, blocks_cpu_s=184.5, jtol_uipp=1.625, ssc_log10_ber=-40, lock_time_us=1.189, budget_isi_ps=50.1, budget_loop_ps=223.1, budget_spacing_ps=8.914 and 29 more) | failed (pad_delay_ns=6.492, slicer_delay_ns=6.63, crossing_spread_ps=35.98, pulse_main_mv=238.5, pulse_pre1_mv=0.01781, pulse_post1_mv=-11.05, pda_eye_mv=332.5, aperture_ps=23.66, code0_delay_ps=545.9, dcd_ps=-9.487, clk_slope_v_per_ns=31.51, pi_slope_v_per_ns=1.834, clk125_skew_ps=-12.74, load_to_word_ps=293.9, capture_after_load_ps=2328, control_to_clock_ps=2157, placement_data_code=1, placement_edge_code=9, placement_error_ps=0.03984, pulse_cpu_s=1.842, clockpath_cpu_s=105.6, timing_cpu_s=39.72, aperture_cpu_s=22.54, blocks_cpu_s=169.7, jtol_uipp=1.594, ssc_log10_ber=-40, lock_time_us=1.172, budget_isi_ps=56.05, budget_loop_ps=155.6, budget_spacing_ps=5.902 and 29 more) |

| Assumed in every estimate | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| slicer noise, mV rms | failed | failed | failed | failed |
| clock jitter, ps rms | failed | failed | failed | failed |
| sampler offset at 3 sigma, mV | failed | failed | failed | failed |

Each figure is the largest SJ amplitude whose BER estimate stays at or below 1e-12, found by the bisection of the model bench in 7 steps from 0 to 4 UIpp, so 3.96875 UIpp means that every step passed. The specification's limit of 1 UIpp applies at 1 MHz only. Below 1 MHz the loop runs long enough to see as many SJ periods as at 1 MHz. 32 of 32 points failed to give a value.

The target took 778 CPU seconds and 380 seconds of wall time, at most 3 simulations at once.

![Jitter tolerance](jtol.png)
