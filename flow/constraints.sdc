current_design pll_ctrl

# CLOCKS
# fb is timed at the reference frequency, where the loop holds it. No lane clock reaches this
# block: lane_step and lane_dir are taken up by each selector's own synchroniser, which the lane
# clocks, so they are budgeted against the reference like the other outputs.
create_clock -name ref_clk -period 10 [get_ports ref_clk]
create_clock -name fb -period 10 [get_ports fb]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set register_inputs [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

set_input_delay -clock ref_clk -max 2.0 $register_inputs
set_input_delay -clock ref_clk -min 0.5 $register_inputs
set_output_delay -clock ref_clk -max 2.0 [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# The divider changes lockwin 1.5 ring periods after fb rises (1.9 to 3 ns from 800 to 500 MHz),
# and the lock detector takes it on fb's falling edge.
set_input_delay -clock fb -max 3.0 [get_ports lockwin]
set_input_delay -clock fb -min 1.5 [get_ports lockwin]

# RESET
# rst_n asserts at once and is released in each domain by its own two-flop reset synchroniser.
set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# LOSS OF REFERENCE ACTIONS
# The fb-domain flags gate cp_hold, lane_en and the lor status bit with no reference edge, and
# nothing that takes these outputs is clocked by the reference. They are held to half a reference
# period from the flag's clock pin, output budget included, in place of the reference budget.
set loss_flags [get_cells {loop_loss.flag* search_loss.flag*}]
set loss_outputs [get_ports {cp_hold lane_en[*] lor reg_read_data[1]}]
set_max_delay 5.0 -ignore_clock_latency -from $loss_flags -to $loss_outputs
set_false_path -hold -from $loss_flags -to $loss_outputs

# REFERENCE TO FB
# Each of these levels enters the fb domain through the first flop of a two-flop synchroniser.
set_false_path -from [get_clocks ref_clk] -to [get_pins -of_objects [get_cells {
    counter.gate_sync.first*
    search_loss.arm_sync.first*
    search_loss.clear_sync.first*
    loop_loss.arm_first*
    loop_loss.clear_first*
    lock_detector.arm_first*
}] -filter "direction == input"]

# The reference toggle is sampled on fb's falling edge by the first of two flops. In lock that
# edge lies half a reference period from the toggle, and during pull-in the second flop settles it.
set_false_path -from [get_clocks ref_clk] -to [get_pins -of_objects [get_cells loop_loss.sample*] -filter "direction == input"]

# The reference level clears the search's two fb counters. They count up from zero by one bit
# at a time and the flag is taken only at four, so a clear released next to an fb edge leaves 0 or
# 1 and can't set it.
set_false_path -from [get_clocks ref_clk] -to [get_pins -of_objects [get_cells {search_loss.low_count* search_loss.high_count*}] -filter "direction == input"]

# FB TO REFERENCE
# Each of these levels enters the reference domain through the first flop of a two-flop synchroniser.
set_false_path -from [get_clocks fb] -to [get_pins -of_objects [get_cells {
    done_sync.first*
    search_lor_sync.first*
    lor_sync.first*
    lock_sync.first*
}] -filter "direction == input"]

# The count and its spoiled bit change on the fb edge that toggles done, and the sequencer reads
# them only once that toggle has come through done_sync, two reference edges later at the least.
set_false_path -from [get_cells {counter.count* counter.spoiled$*}] -to [get_clocks ref_clk]
