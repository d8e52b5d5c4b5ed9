# sram_seq at 100 MHz
current_design sram_seq

set period 10.0
set derate_pct 5

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.05 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PD at the macro's pins: 0.5 ns setup and 0.3 ns hold to CLK rise
set_input_delay -max [expr {$period - 0.5}] -clock clk [get_ports PD]
set_input_delay -min 0.3 -clock clk [get_ports PD]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# PD rising reaches the clock gate only in RETAIN, where every register holds D equal to Q, so
# a late gate or a runt pulse there changes nothing. Only the wake, PD falling, is timed to it.
set_false_path -rise_from [get_ports PD] -fall_to [get_pins u_clock_gate/GATE]

# RSTB asserts asynchronously and is released through reset_sync_n at a fall, so it keeps only
# a bound on the time to reach every register.
set_input_delay 0.0 -clock clk [get_ports RSTB]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports RSTB]
set_false_path -hold -from [get_ports RSTB]

# The core's mode drivers take 2 ns before the next rise. ISO, SLEEP and FOOT leave the
# falling edge, so theirs are half-cycle paths.
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# derate
set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]
