# jolic_ctrl constraints
current_design jolic_ctrl

# Clocks
set ref_period 10.0
set pre_period 20.0
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name pre_clk -period $pre_period [get_ports pre_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Register port and analog controls
set port_delay [expr {0.2 * $ref_period}]
set register_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -max $port_delay -clock ref_clk $register_inputs
set_input_delay -min 0.2 -clock ref_clk $register_inputs
set_output_delay -max $port_delay -clock ref_clk [all_outputs]
set_output_delay -min 0.0 -clock ref_clk [all_outputs]

# The TDC register is loaded by its done strobe at most half a reference period after the edge and
# at least half the vernier span after it, and we sample it on the next edge.
set tdc_inputs [get_ports {tdc_therm[*] tdc_phase[*]}]
set_input_delay -max [expr {0.5 * $ref_period}] -clock ref_clk $tdc_inputs
set_input_delay -min 0.2 -clock ref_clk $tdc_inputs

# rst_n asserts asynchronously and is released through a two-flop synchroniser in each domain, so we
# bound its delay to one reference period and drop its hold and removal checks.
set_input_delay 0.0 -clock ref_clk [get_ports rst_n]
set_max_delay $ref_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The Gray count crosses through two flops, so we bound its bit skew to one pre_clk period rather than cut it.
set gray_capture [get_pins counter.gray_meta*/D]
set_max_delay $pre_period -ignore_clock_latency -from [get_clocks pre_clk] -to $gray_capture
set_false_path -hold -from [get_clocks pre_clk] -to $gray_capture
