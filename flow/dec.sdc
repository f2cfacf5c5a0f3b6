# ------------------------------------------------------------------------------------------
# dec.sdc
# Timing constraints of the error correction
# ------------------------------------------------------------------------------------------

# Clock
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Stage decisions
# Odd stages and the flash decide when clk falls and are taken on the next rising edge. Even
# stages decide when clk rises and are taken on the falling edge. These half-cycle paths are
# timed from the clock's own edges, with no exception. A decision is taken as valid 4 ns after
# its edge (the comparators' own budget; row cmp_valid, while threshold_edge_valid still misses
# one decision 0.05 mV from a threshold at the slow corners), and as cleared no earlier than
# 0.5 ns (the least non-overlap) after the opposite edge, which bounds hold. Both are
# assumptions of these constraints, not simulated at the stage's DH and DL pins.
set decide 4.0
set clear  0.5
set odd  [get_ports {dh[0] dh[2] dh[4] dh[6] dl[0] dl[2] dl[4] dl[6] flash[0] flash[1]}]
set even [get_ports {dh[1] dh[3] dh[5] dh[7] dl[1] dl[3] dl[5] dl[7]}]
set_input_delay -clock clk -clock_fall -max $decide $odd
set_input_delay -clock clk -min $clear -add_delay $odd
set_input_delay -clock clk -max $decide $even
set_input_delay -clock clk -clock_fall -min $clear -add_delay $even

# Reset
# rst_n is released with no relation to clk. It counts from clk only so that every input has
# a clock. The bound of a fifth of the period replaces its recovery check, and no removal
# check is made on it.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay [expr {0.2 * $clk_period}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Outputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {word[*] valid}]
set_output_delay -clock clk -min 0.0 -add_delay [get_ports {word[*] valid}]
