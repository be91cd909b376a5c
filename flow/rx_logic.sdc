# Receiver logic constraints

current_design rx_logic

# Word clocks from clkdiv
create_clock -name clk250 -period 4.0 [get_ports clk250]
create_clock -name clk125 -period 8.0 [get_ports clk125]

# clk125 leads clk250 by the skew between two retiming flops of clkdiv, the
# lane's clk125_skew_ps over the corners (-17.98 ps at ss_hot, -12.62 ps at
# ff_cold, schematic clock path). The range is timed at every corner.
set_clock_latency -source -early -0.018 [get_clocks clk125]
set_clock_latency -source -late -0.0126 [get_clocks clk125]

# A code step moves every divided clock edge with clk_d, so the cycle that
# holds a step of 2 codes is up to 2 x 50 ps short (the pi_step row's limit).
set_clock_uncertainty -setup 0.1 [all_clocks]

# Kit derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Demux words
# The lane measures the settled word load_to_word_ps after the demux's load
# edge and captures it capture_after_load_ps after that edge, so the word
# settles 4000 - capture + load_to_word ps after the clk250 edge before the
# capture: 1893 ps at ff_cold (2357, 250), 1873 at tt, 1845 at ss_hot and
# 1834 at ss_cold. The earliest change is taken as the next load edge
# itself, 4000 - 2596 ps at ss_hot, because only the settled word is
# measured.
set demux_ports [get_ports {d[*] e[*]}]
set_input_delay -clock clk250 -max 1.893 $demux_ports
set_input_delay -clock clk250 -min 1.404 $demux_ports

# The demux's output inverter (0.42/0.84 um) into the logic, inv_1 the nearest
# kit cell. Its delay adds to the measured settling.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $demux_ports

# Register port
# The host must drive the port straight from its own clk125 flops, because
# CTRL.RESTART acts on the loop at the edge that takes the write. 1.5 ns
# holds a flop's clock-to-output at ss_n40C_1v60 and a short route.
set register_ports [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk125 -max 1.5 $register_ports
set_input_delay -clock clk125 -min 0.0 $register_ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $register_ports

# Reset
# rst_n is released asynchronously and retimed by each domain's synchroniser.
set_false_path -from [get_ports rst_n]

# Interpolator control sets
# A new set must move the clock before the next update, and the pi took up
# to 3161 ps from its control pins to the clock (extracted pi, ss_hot, with
# the AC-coupled c2mos). With the DC-coupled c2mos the lane's worst is
# 3043 ps at ss_cold, so the constraint is kept and holds 118 ps in hand.
set control_ports [get_ports {dsel_i dsel_q dw[*] esel_i esel_q ew[*]}]
set_output_delay -clock clk125 -max 3.161 $control_ports
set_output_delay -clock clk125 -min 0.0 $control_ports

# Word and status
# The host takes these on its own clk125 flops, and half the word clock is
# left to its route and logic.
set host_ports [get_ports {word[*] word_valid reg_rdata[*] locked lock_fail}]
set_output_delay -clock clk125 -max 4.0 $host_ports
set_output_delay -clock clk125 -min 0.0 $host_ports

# Every output drives about 20 fF of gate in the pi (sel_i into 14 um) and
# its route.
set_load 0.05 [all_outputs]
