# report_power of the sequencer's netlist with the activity of a gate-level run (VCD)
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design sequencer
create_clock -name clk -period 100 [get_ports clk]
# a level shifter's input and its wiring, as in the transistor-level run
set_load 0.005 [all_outputs]
read_vcd -scope $::env(SCOPE) $::env(VCD)
report_power
