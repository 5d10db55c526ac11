# lysramp controller constraints

source /opt/signoff/sdc.tcl

# Clock and its uncertainty
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Derate cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drive and load the ports
# Every input, the clock included, is driven as if by a buf_4, which stands for
# the comparator's output stage and the host's drivers. Each output is loaded
# with 10 fF for a level_up input or a host register and its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Budget the ports
# The budgets count from the mean clock arrival at the registers, so the tree's
# latency counts neither for nor against them. The reset comes from the host's
# reset synchroniser on clk and leaves 1.0 ns of the cycle to its recovery. sel
# and cal_req get the same budget although each enters a two-flop synchroniser,
# because the host may drive them from clk as well. The outputs leave 1.5 ns for
# the level shifters and the host.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 1.0 [get_ports {rst_n sel cal_req}]
set_input_delay {*}$outside -min 0.2 [get_ports {rst_n sel cal_req}]
set_output_delay {*}$outside -max 1.5 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Bound the comparator input
# cmp is asynchronous to clk. Its route to the first stage of each synchroniser
# is held to 1.0 ns so both edges see it alike, and hold is left to the
# synchronisers, so the zero input delay only starts the bound.
set_input_delay 0.0 -clock clk [get_ports cmp]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports cmp]
set_false_path -hold -from [get_ports cmp]
