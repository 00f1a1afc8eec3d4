current_design conversion

# CLOCKS
# clk0 and clk8 are the second buffers of taps 0 and 8, half a period apart.
create_clock -name clk0 -period 4.0 [get_ports clk0]
create_clock -name clk8 -period 4.0 -waveform {2.0 4.0} [get_ports clk8]
set_clock_uncertainty 0.06 -from [get_clocks clk0] -to [get_clocks clk8]
set_clock_uncertainty 0.06 -from [get_clocks clk8] -to [get_clocks clk0]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ASYNCHRONOUS CONTROLS
# enable is the power-down clear and is static while the clocks run. frame
# and locked enter through synchronisers.
set_false_path -from [get_ports {enable frame locked}]

# EVENTS
# The same-edge hold check pulls each event path up to the delay of the clock
# tree to its capture register, so that the register decides at the tap edge
# as the latches do. The 0.3 ns input delay offsets the derate and the hold
# margin, which would otherwise leave the event path 15% longer than the tree.
set_input_delay 0.3 -clock clk0 [get_ports {start_evt stop_evt}]
set_input_delay 0.3 -clock clk8 -add_delay [get_ports {start_evt stop_evt}]

# PHASE SAMPLES
# The latch outputs settle within the 1 ns evaluate pulse. Only the start
# quadrant is taken at the first clk0 edge after they settle, which for an
# event just before an edge leaves a period minus that pulse.
set phase_samples [get_ports {start_q[*] stop_q[*]}]
set_input_delay 1.0 -clock clk0 $phase_samples

# The held start code takes its last value at the edge that raises the start
# marker, and the stop marker, the last count step and the fine difference
# are loaded at the edge that raises the stop marker. That is the second
# edge after the samples settle, so those paths have two periods.
set_multicycle_path 2 -setup -from $phase_samples -to [get_cells {start_fine* fine_difference* stop_mark* step*}]
set_multicycle_path 1 -hold -from $phase_samples -to [get_cells {start_fine* fine_difference* stop_mark* step*}]

# The held start code is read by the borrow and the difference only from the
# second edge after it is loaded, so those paths have two periods as well.
set_multicycle_path 2 -setup -from [get_cells start_fine*] -to [get_cells {fine_difference* step*}]
set_multicycle_path 1 -hold -from [get_cells start_fine*] -to [get_cells {fine_difference* step*}]

# OUTPUTS
set_output_delay 0 -clock clk0 [all_outputs]
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
