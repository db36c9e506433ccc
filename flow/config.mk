# Sequencer in the stock flow
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

PROJECT_FLOW := $(dir $(DESIGN_CONFIG))
export VERILOG_FILES = $(PROJECT_FLOW)../rtl/sequencer.sv
export SDC_FILE = $(PROJECT_FLOW)sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners for repair and reports
LIBERTY_HOME = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_HOME)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_HOME)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

# Clock tree
# The stock arguments build the tree of clkbuf_16 and pad the free-running
# branch with delay buffers to match the gated table tree, which more than
# quadruples the clock power. Smaller buffers without insertion delay keep
# both corners clean, with hold repair left to the flow.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8}

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

export NUM_CORES = 2
