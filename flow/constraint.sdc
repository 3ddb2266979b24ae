# slicesteer logic constraints

create_clock -name clk -period 2.0 [get_ports clk]
set_input_transition 0.1 [all_inputs]

# Propagate the clock once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate cells and wires by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs from registers on the same clock
set inputs [get_ports {code[*] test load sdi}]
set_input_delay -clock clk -max 1.0 $inputs
set_input_delay -clock clk -min 0.4 $inputs

# Reset, released in the low phase
# rst_n must rise 1.5 to 1.8 ns after a rising edge (the benches release it at
# 1.5 ns), because dfrtp needs 0.9 ns between an edge and the release
# (removal) at ss_n40C_1v60, more than an input from a register leaves.
set_input_delay -clock clk -max 1.8 [get_ports rst_n]
set_input_delay -clock clk -min 1.5 [get_ports rst_n]

# Masters' sampling window
# The masters sample 2.03 ns after the launching edge of clk, and sampled the
# previous code 0.03 ns after it. With 0.15 ns of margin on either side, d and
# db must reach their pins between 0.18 ns and 1.88 ns after clk, which is an
# output delay of 2.0 - 1.88 = 0.12 ns for setup and -0.18 ns for hold.
# Each pin drives 20 fF (the master's track pair and the line to the latch row).
# The window is judged on transistors by the setup_margin row (tone bench,
# slowest arc) and the hold_margin row (function bench, fastest arc), each at
# least 0.15 ns at every corner, and flow/run.sh fails when the routed
# clock-to-output leaves the delays that those benches simulate.
set cells [get_ports {d[*] db[*]}]
set_output_delay -clock clk -max 0.12 $cells
set_output_delay -clock clk -min -0.18 $cells
set_load 0.020 $cells

# Read-back data, taken by the next edge
set_output_delay -clock clk -max 0.2 [get_ports sdo]
set_output_delay -clock clk -min 0.0 [get_ports sdo]
set_load 0.020 [get_ports sdo]

# Release of reset at the memory
# shift is held low in reset, so no word (nor head_cells, on the head's gate)
# sees a clock edge until the second edge after rst_n rises. The release has
# two cycles to reach them, and the edges that a removal check would use never
# arrive there.
set words [get_cells {memory* head_cells*}]
set_multicycle_path 2 -setup -from [get_ports rst_n] -to $words
set_false_path -hold -from [get_ports rst_n] -to $words
