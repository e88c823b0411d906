# DESIGN
export DESIGN_NAME     = mousa_ctrl
export DESIGN_NICKNAME = mousa_ctrl
export PLATFORM        = ihp-sg13g2

export MOUSA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export MOUSA_ROOT := $(abspath $(MOUSA_FLOW)/..)

export VERILOG_FILES      = $(MOUSA_ROOT)/rtl/mousa_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(MOUSA_FLOW)/mousa_ctrl.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the hook reads this one.
export MOUSA_SDC = $(SDC_FILE)

# CORNERS
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 65
export MAKE_TRACKS      = $(MOUSA_FLOW)/make_tracks.tcl

# PLACEMENT AND CLOCK TREE
export PLACE_DENSITY          = 0.75
# The clock gates are macro sinks to the tree builder, which would cluster them four to a
# buffer, add dummy loads and delay buffers to balance their insertion delay. These
# arguments replace the flow's CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE and CTS_BUF_LIST.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -macro_clustering_size 8 -buf_list {sg13g2_buf_1 sg13g2_buf_2} \
  -dont_use_dummy_load -no_insertion_delay
export PRE_CTS_TCL            = $(MOUSA_FLOW)/pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(MOUSA_FLOW)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(MOUSA_FLOW)/fastroute.tcl

# No decap cells. fill_1 and fill_2 go in after routing, and layout.tcl checks the rules
# again with them in place.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
