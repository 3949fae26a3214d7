# ----------------------------------------------------------------------------
# config.mk   sequencer on sky130hd through the stock flow
# ----------------------------------------------------------------------------

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES = $(ROOT_DIR)/rtl/sequencer.sv
export SDC_FILE      = $(FLOW_DIR)constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The kit has no library at 1.62 V or 1.98 V. The slow corner is ss at 1.60 V,
# just under the logic supply's floor, and the fast one is ff at 1.95 V, the
# fastest library there is. Both are cold, because at these supplies the
# cold library is the slower ss one and the faster ff one.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.65
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The flow's own repair after the tree is skipped. flow/post_cts.tcl reads
# the constraints again with the clock propagated and repairs there.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl
export SEQUENCER_SDC          = $(FLOW_DIR)constraint.sdc

# each corner's worst slack, read by the flow bench
export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)corner_report.tcl
