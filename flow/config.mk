FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = svf_ctrl
export DESIGN_NICKNAME = svf_ctrl
export PLATFORM = ihp-sg13g2

# SVF_RTL lets flow/run.sh take the RTL of another checkout
export SVF_RTL ?= $(FLOW_DIR)/../rtl/svf_ctrl.sv
export VERILOG_FILES = $(SVF_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/svf_ctrl.sdc

# The SDC path again, for the post-CTS script: ORFS unsets SDC_FILE before that stage.
export SVF_SDC = $(SDC_FILE)

# CORNERS
# Timing repair sees the slow and the fast Liberty in one session, so setup and hold are
# both repaired against the corners that the rows judge.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Hold is repaired to 0.1 ns, because the fast corner's hold slacks still fall by up to
# 50 ps from the global-route estimate to the extracted, routed design.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# A free site either side of every cell leaves room for pin access on Metal2. Without it the
# detailed router needed 7.9 CPU minutes instead of 5.4, mostly on Metal2 spacing.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too, so leaf clusters stay at 8 sinks and the
# root gets buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ROUTING AND FILL
# The stock flow places fill after detailed routing, where a decap's own Metal1 can meet the
# routes, so the platform's decap cells are left out of the fill list.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export OR_SEED = 1

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
