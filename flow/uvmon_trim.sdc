current_design uvmon_trim

# CLOCK
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# INPUTS
# The starts and the flags are synchronised on two flops, so their delays only bound the wire to the first stage.
set inputs [get_ports {rst_n start start_ov uv ov}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_input_delay -clock clk -max 20.0 $inputs
set_input_delay -clock clk -min 1.0 $inputs

# OUTPUTS
set outputs [get_ports {trim[*] trim_ov[*] preset preset_ov done range_error range_error_ov}]
set_load 0.01 $outputs
set_output_delay -clock clk -max 20.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
