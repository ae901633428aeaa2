current_design eurvane_cal

# CLOCK
create_clock -name clk -period 1000 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {PGOOD SIGN}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]
set_load 0.01 [all_outputs]

# PORTS
# SIGN is the amplifier's sign through a logic inverter and settles during the
# three cycles of each bit, so it gets a fifth of the period either side.
set_input_delay -clock clk -max 200 [get_ports SIGN]
set_input_delay -clock clk -min 0 [get_ports SIGN]
set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# PGOOD clears the synchroniser at once and is released through its two stages,
# so its path keeps only a bound and no hold or removal check.
set_input_delay -clock clk 0 [get_ports PGOOD]
set_max_delay 20 -ignore_clock_latency -from [get_ports PGOOD]
set_false_path -hold -from [get_ports PGOOD]
