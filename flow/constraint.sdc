# ==============================================================================
# constraint.sdc : ossad_cal timing constraints
# ==============================================================================

current_design ossad_cal

set period      100.0
set input_max    20.0
set output_max   20.0
set en_max       30.0
set output_load   0.02

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]

# The outputs drive the analog switches through the kit buffers, inverters and
# AND gates beside the core (one or two inputs each), plus the route there.
set_load $output_load [all_outputs]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# CMP comes from the comparator latch, which is strobed on the falling edge, so
# its delay counts from that edge.
set_input_delay -clock clk -clock_fall -max $input_max [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0        [get_ports cmp]

# EN is asynchronous to clk. Its zero delay on clk only keeps every input
# constrained, and its paths through the output gates are bounded by the max
# delay instead, with no hold check. The bound counts to the switches, so it
# includes the output delay and leaves 10 ns from pin to pin.
set_input_delay -clock clk 0.0 [get_ports en]
set_max_delay $en_max -ignore_clock_latency -from [get_ports en] -to [all_outputs]
set_false_path -hold -from [get_ports en]

# The clear of the synchroniser may be released anywhere in the cycle, and its
# second flop resolves a late release, so recovery and removal are not timed.
set_false_path -from [get_ports en] -to [all_registers -async_pins]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
set_output_delay -clock clk -max $output_max [all_outputs]
set_output_delay -clock clk -min 0.0         [all_outputs]
