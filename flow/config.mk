export DESIGN_NAME     = kengro_ctrl
export DESIGN_NICKNAME = kengro_ctrl
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES      = $(ROOT_DIR)/rtl/kengro_decode.sv $(ROOT_DIR)/rtl/kengro_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)kengro_ctrl.sdc

# both corners repaired in one session
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# the platform's tracks miss the cell grid
export MAKE_TRACKS   = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Liberty fanout of 8 binds the clock tree too. The tree is built of
# sg13g2_buf_2 and without latency balancing, whose delay buffers would sit on
# the root that runs through every conversion.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
                  -distance_between_buffers 50 -buf_list sg13g2_buf_2 -no_insertion_delay

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
