# Ligaro controller on sg13g2_stdcell

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIGARO_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = ligaro_ctrl
export DESIGN_NICKNAME = ligaro_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LIGARO_ROOT)/rtl/ligaro_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/ligaro_ctrl.sdc
export ABC_CLOCK_PERIOD_IN_PS = 6250

# both corners repaired, each read with the SDC's 5 % derate
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.5
export PRE_IO_PLACEMENT_TCL = $(FLOW_DIR)/pins.tcl

# The stock tree delays the ungated registers by the clock gates' insertion delay (two delay
# buffers, 0.25 ns at slow), which the outputs to the analog macro cannot spare. The gated
# registers then clock up to 0.45 ns later, and hold is repaired for that.
#
# Left to itself the tree builder takes sg13g2_buf_16 for every clock buffer, and the ungated
# tree then drew a third of the controller's power. With sg13g2_buf_2 and buf_4 alone, and a
# buffer every 100 um, it put four levels of buf_4 (0.77 ns at slow) in front of the registers
# that drive the analog macro, which then missed their 1.0 ns by 0.34 ns. The levels follow the
# distance between buffers: a buffer every 200 um, from sg13g2_buf_4 and buf_8, left three levels
# of buf_8 and missed by 0.015 ns; a buffer every 300 um leaves two. The roots of the two large
# gated trees then drive 32 buffers each against the library's fanout limit of 8 (the weights'
# did at 200 um too), with slew and capacitance within their limits (design notes, Controller
# and co-simulation).
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 200
export CTS_BUF_DISTANCE = 300
export CTS_BUF_LIST = sg13g2_buf_4 sg13g2_buf_8
export CTS_ROOT_BUF = sg13g2_buf_8
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
	-sink_clustering_size $(CTS_CLUSTER_SIZE) -sink_clustering_max_diameter $(CTS_CLUSTER_DIAMETER) \
	-no_insertion_delay -buf_list "$(CTS_BUF_LIST)" -root_buf $(CTS_ROOT_BUF)

# Inputs only get port buffers: an output buffer added 0.15 ns at slow to every line to the
# analog macro, whose own input cell is a buffer already.
export BUFFER_PORTS_ARGS = -inputs

# Port budgets count from the built tree, so timing is repaired after CTS by our own script.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export LIGARO_SDC = $(SDC_FILE)

# The platform's tracks miss the cell grid.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
