current_design cal_logic

# CLOCK
create_clock -name clk -period 125 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# The outputs run to level shifters and switches in the analog blocks, about 50 fF with the wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# PORT BUDGETS
# The top level ties rst_n to en, so its release has no relation to clk. A release in any cycle is
# safe, because until en_synced rises two cycles later every register but the synchroniser's first
# stages has its reset value at its D input. rst_n is still timed for recovery and removal, as if it
# came from a register on clk with 60 % of the period outside the block, to keep the reset tree's
# skew in check. The registers that the outputs feed (clock_gen and the analog blocks' latches) get
# the same budget.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 75 [get_ports rst_n]
set_input_delay {*}$outside -min 0.5 [get_ports rst_n]
set_output_delay {*}$outside -max 75 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# ASYNCHRONOUS INPUTS
# en and cmp change with no relation to clk and each enters a two-flop synchroniser, so no hold
# check applies to them. Their delay to the first stage is held within 10 ns instead, so that an edge
# is still caught in the cycle in which it arrives and cmp's sample keeps its place in the trial.
set_input_delay 0 -clock clk [get_ports {en cmp}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {en cmp}]
set_false_path -hold -from [get_ports {en cmp}]
