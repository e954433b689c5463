FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = olatap_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(ROOT)/rtl/olatap_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/olatap_seq.sdc

# corners
# one SDC serves both corners in the flow, so it carries the slow corner's budget, where the
# delays are longest. the fast corner's budget is checked after the route.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export SEQUENCER_CORNER = slow

# set flip-flops
# the kit's set flip-flops take about 1.4 ns from clock to a rising Q at ss_n40C_1v60, so mute
# and track are built from reset flip-flops and inverters
export DONT_USE_CELLS = sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
    sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 sky130_fd_sc_hd__dfbbp_1 \
    sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# enables
# the flip-flops drive the enables without a port buffer, which would add its delay to a
# budget counted from the clk port
export DONT_BUFFER_PORTS = 1

# clock net
# TritonCTS builds its tree without dummy loads, and the hook takes the buffers out again so that
# the clk port drives every clock pin. the repair that the stock step runs after the tree runs in
# the hook after that.
export CTS_ARGS = -sink_clustering_enable -dont_use_dummy_load
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# repair
# the SDC carries the slow corner's tseq, but a flip-flop into an enable load comes closer to
# tseq at the fast corner, so the repair keeps 0.3 ns in hand at the slow one
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.3

export OR_SEED = 1
