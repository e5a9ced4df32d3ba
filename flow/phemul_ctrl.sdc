current_design phemul_ctrl

# CLOCKS
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]

# tc rises once every N ring periods and stays high for one of them. The
# bound is the fastest ring the counter can follow (1.25 GHz) at N = 5.
create_clock -name tc -period 4.0 -waveform {0 0.8} [get_ports tc]

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# REGISTER PORT
set register_inputs [get_ports {wr_en wr_addr[*] wr_data[*] rd_addr[*]}]
set_input_delay -clock ref_clk -max 2.0 $register_inputs
set_input_delay -clock ref_clk -min 0.2 $register_inputs

# COMPARE INPUTS
# early and win change with the compare at the rising reference edge and
# are held until the next one. Their launch is the rising edge, so the
# registers on the falling edge capture them half a cycle later.
set compare_inputs [get_ports {early win}]
set_input_delay -clock ref_clk -max 2.5 $compare_inputs
set_input_delay -clock ref_clk -min 0.0 $compare_inputs

# OUTPUTS
set_output_delay -clock ref_clk -max 2.0 [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# enable clears the reset synchroniser and standby enters a two-flop
# synchroniser, so neither has a hold check. The bound keeps both inside
# half a reference cycle.
set async_inputs [get_ports {enable standby}]
set_input_delay -clock ref_clk 0.0 $async_inputs
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# CLOCK CROSSINGS
# The Gray count crosses into the reference domain through two flops, and
# the reference reset reaches the tc domain only at its reset synchroniser.
# One tc period bounds both, so that at most one Gray bit is in flight
# when the reference samples the count.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks tc] -to [get_clocks ref_clk]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks tc]
set_false_path -hold -from [get_clocks tc] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks tc]
