FLOW_DIR_SEQ := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR_SEQ)))

# design
export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE        = $(FLOW_DIR_SEQ)/sequencer.sdc
export SEQUENCER_SDC   = $(FLOW_DIR_SEQ)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the platform's TopMetal straps (offset 13.6 um, a pair 40 um wide) need a core of 53.6 um each way,
# and its power ring needs CORE_MARGIN (17.5 um) around it
export DIE_AREA  = 0 0 91.2 94.5
export CORE_AREA = 17.76 18.9 73.44 75.6
export PLACE_DENSITY = 0.5

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# the flow's own arguments without dummy loads, whose open outputs break Liberty's min_capacitance
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -dont_use_dummy_load
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR_SEQ)/post_cts.tcl

# routing
export MAKE_TRACKS   = $(FLOW_RUNTIME)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_RUNTIME)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR_SEQ)/pre_route.tcl
