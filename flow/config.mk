export DESIGN_NAME = richold_ctrl
export PLATFORM = ihp-sg13g2

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/richold_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/richold_ctrl.sdc
export RICHOLD_SDC = $(SDC_FILE)

# one thread keeps the run within its share of the CI machine
export NUM_CORES = 1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# TIMING
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock too. At a buffer distance
# of 100 um the root drove all 16 leaf buffers of this small block.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 20

# ROUTING
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
# the fill goes in after routing, so it takes no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/final_report.tcl
