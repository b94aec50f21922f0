# Refresh controller constraints

source /opt/signoff/sdc.tcl

# Clock
create_clock -name clk -period 5.0 [get_ports clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The macro's input capacitance has not been extracted, so 10 fF stands in for it on every output.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# Count port budgets from the mean clock arrival at the registers
set outside [at_mean_arrival clk]

# Macro inputs
# The macro's set-up is at most 484 ps and its hold at most -62.5 ps at every corner.
set macro_inputs [get_ports {ADDR[*] REN WEN LP DIN[*]}]
set_output_delay {*}$outside -max 0.484 $macro_inputs
set_output_delay {*}$outside -min 0.0625 $macro_inputs

# Macro read data
# CLK to DOUT of a fast read is at most 3.97 ns, a bound over the read bench's 3.942 ns at slow_cold (extracted array).
# The minimum is an estimate under the fastest corner's 1.84 ns (fast_hot, read bench).
# A low-power read's DOUT, later than one cycle, is sampled only on its third edge, so the fast read's single-cycle bound binds and no multicycle path is set.
set dout_min_ns 1.0
set_input_delay {*}$outside -max 3.97 [get_ports {DOUT[*]}]
set_input_delay {*}$outside -min $dout_min_ns [get_ports {DOUT[*]}]

# User port and reset
# The switch chip's logic is not designed yet, so 1.0 ns on each side is a budget, not a measurement.
set user_inputs [get_ports {rst_n user_ren user_wen user_lp user_addr[*] user_din[*]}]
set user_outputs [get_ports {user_stall user_dout[*] user_valid}]
set_input_delay {*}$outside 1.0 $user_inputs
set_output_delay {*}$outside 1.0 $user_outputs
