current_design ldo_seq

# CLOCK
set clock_period 78.125
create_clock -name CLK -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
set_clock_transition 0.15 [get_clocks CLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PIN DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# OUTPUTS
set_output_delay -max [expr {0.2 * $clock_period}] -clock CLK [all_outputs]
set_output_delay -min 0.0 -clock CLK [all_outputs]

# ASYNCHRONOUS INPUTS
# en and bias_ok clear the reset release flops, and test and strobe enter
# two-flop synchronisers, so none of them has a phase relation to CLK. Each
# keeps a 10 ns bound on its wire and buffers, and its hold and removal checks
# are dropped.
set async_inputs [get_ports {en bias_ok test strobe}]
set_input_delay 0.0 -clock CLK $async_inputs
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
