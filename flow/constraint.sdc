# Sequencer constraints

current_design sequencer

set period 50.0

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Port environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The switch drivers beside the channel take the outputs through a few
# hundred micrometres of wire and a buffer, so a fifth of the period is kept
# for them outside the block.
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Asynchronous inputs
# trigger comes from the discriminator and reset_n from the chip's reset pin,
# with no relation to clk, so neither has an input delay. Each lands on a
# synchroniser's first stage: hold is not checked there, and the wire from the
# port is only bounded to one period so that it stays short.
set_false_path -hold -from [get_ports {trigger reset_n}]
set_max_delay -ignore_clock_latency $period -from [get_ports {trigger reset_n}]

# Derate early and late paths by 5% at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
