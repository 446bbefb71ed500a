# ============================================================================
# constraint.sdc   Timing constraints of the calibration logic
# ============================================================================

current_design ocola_cal

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period 40.0 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The comparators' latches change only after clk falls, so comp and
# los_comp are timed from the falling edge with up to 10 ns to resolve.
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports {comp los_comp}]
set_input_delay -clock clk -clock_fall -min 0.5  [get_ports {comp los_comp}]

# los_level is a static pin read through two flops. It is timed as an
# input of clk only so that the wire to the first flop stays short.
set_input_delay -clock clk -max 10.0 [get_ports {los_level[*]}]
set_input_delay -clock clk -min 0.5  [get_ports {los_level[*]}]

# The DAC, switches and comparator gate settle while clk is high, so every
# output must be stable 10 ns after the rising edge.
set_output_delay -clock clk -max 30.0 [all_outputs]
set_output_delay -clock clk -min 0.0  [all_outputs]

# rst_n has no phase relation to clk. Its release is bounded so that every
# register leaves reset within 5 ns, and removal is not timed.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
