# Sequencer at 10 MHz. fsync, lsync, slot and the codes come from the array's timing generator
# on the same clock; the strobes go to level shifters. 20 % of the period each side.
current_design sequencer

set clk_period 100.0
set io_delay   [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
# jitter of the array's clock; the skew is the tree's own, once it is built
set_clock_uncertainty 0.1 [get_clocks clk]

set_input_delay  $io_delay -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [delete_from_list [all_inputs] [get_ports clk]]
# a level shifter's input and its wire
set_load 0.02 [all_outputs]

# 5 % on cell and net delays: late paths slower, early paths faster
set_timing_derate -late  1.05 -cell_delay -net_delay
set_timing_derate -early 0.95 -cell_delay -net_delay

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
