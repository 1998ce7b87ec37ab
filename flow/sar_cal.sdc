# SAR calibration logic

current_design sar_cal

# Clock
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.10 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Inputs
# Time comp and rst_n as launched by clk outside the block, with a fifth of the period for their wires.
set inputs [list [get_ports comp] [get_ports rst_n]]
set_input_delay -clock clk -max 10.0 $inputs
set_input_delay -clock clk -min 1.0 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]

# Outputs
set outputs [all_outputs]
set_output_delay -clock clk -max 10.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_load 0.05 $outputs
