# Sequencer synthesis for the logic power estimate
yosys -import
set liberty $::env(LIBERTY)

read_slang rtl/sequencer.sv --top sequencer
synth -top sequencer -flatten

# Map latches and flops onto kit cells
techmap -map $::env(FLOW_HOME)/platforms/sky130hd/cells_latch_hd.v
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
stat -liberty $liberty
write_verilog -noattr -noexpr build/logic/sequencer_netlist.v
