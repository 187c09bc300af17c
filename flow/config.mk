export DESIGN_NAME = ss_seq
export PLATFORM = ihp-sg13g2

SEQUENCER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW)/..)

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/ss_seq.sv
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both ends of VDDL, one corner each, so hold is repaired at the fast end too
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.60

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid; the stock ones miss it and slow the router down
export MAKE_TRACKS = $(SEQUENCER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(SEQUENCER_FLOW)/slack.tcl

# one thread, as one job of a sign-off run
export NUM_CORES = 1
