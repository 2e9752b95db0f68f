# ts_cal_logic constraints
current_design ts_cal_logic

set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set data_inputs [get_ports {rst_n ref_ok c[*] range2 t_next[*] t_now_n[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_load 0.01 [all_outputs]

# port budgets
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The decoder delivers t_next half a period after the rising edge, and the drivers put out
# t_now_n just after it. pulse_next must meet the drivers' setup at the next rising edge.
set_input_delay {*}$outside -max [expr {$clk_period / 2}] [get_ports {t_next[*]}]
set_input_delay {*}$outside -min 0.1 [get_ports {t_next[*]}]
set_input_delay {*}$outside -max 0.5 [get_ports {t_now_n[*]}]
set_input_delay {*}$outside -min 0.1 [get_ports {t_now_n[*]}]
set_output_delay {*}$outside -max 0.5 [get_ports {pulse_next[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {pulse_next[*]}]

# range2 is static in use and reaches only the static step outputs and the enable of the
# calibration pulse, so, as with the asynchronous inputs below, it keeps a bound of one period
# without the clock latency.
set_input_delay 0.0 -clock clk [get_ports range2]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports range2]
set_false_path -hold -from [get_ports range2]

# The class and step outputs are static levels for the analog cells and meet no register
# outside, so they only need to settle within the cycle.
set static_outputs [get_ports {class_code[*] cal_done class_flag step[*] dirp dirn}]
set_output_delay {*}$outside -max 1.0 $static_outputs
set_output_delay {*}$outside -min 0.0 $static_outputs

# asynchronous inputs
# c, rst_n and ref_ok enter through two-flop synchronisers, so only a bound of one period is
# kept on them, without the clock latency and without a hold check.
set async_inputs [get_ports {rst_n ref_ok c[*]}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay $clk_period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
