# Sequencer power from the activity of one frame
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design sequencer
create_clock -name clk -period 25 [get_ports clk]
set_input_delay 2 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.005 [all_outputs]
read_vcd -scope sequencer_activity_tb/dut $::env(VCD)
report_power -digits 6
