current_design trim_ctl

# count clock
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
# jitter of the 100 MHz count clock and margin for the flow's estimates
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_max_fanout 8 [current_design]
# code drives the six switch gates of cls_array (up to 9.6 um of gate) over the macro
set_load 0.020 [get_ports {code[*]}]
# count and done go to the test interface a short wire away
set_load 0.010 [get_ports {count[*] done}]

# quasi-static inputs
# target, code_in and trim_en change only between trim runs; a 30% budget covers the register that sets them.
set quasi_static [get_ports {target[*] code_in[*] trim_en}]
set_input_delay -max [expr {0.3 * $clk_period}] -clock clk $quasi_static
set_input_delay -min 0.0 -clock clk $quasi_static

# asynchronous inputs
# req and ls_mon pass two-flop synchronisers and rst_n a reset synchroniser: they have no clock relation, so no
# hold check, and a bound of a fifth of the period keeps their way to the first stage short and timed.
set asynchronous [get_ports {req ls_mon rst_n}]
set_input_delay 0.0 -clock clk $asynchronous
set_max_delay -ignore_clock_latency [expr {0.2 * $clk_period}] -from $asynchronous
set_false_path -hold -from $asynchronous

# outputs
# 30% of the period for the wire and the receiver; code is also a combinational path from code_in in normal mode.
set_output_delay -max [expr {0.3 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
