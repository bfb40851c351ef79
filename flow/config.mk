# ============================================================================
# config.mk  Stock OpenROAD flow settings of hailux_ctrl
# ============================================================================

export DESIGN_NAME     = hailux_ctrl
export DESIGN_NICKNAME = hailux_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES   = rtl/hailux_ctrl.sv
export SDC_FILE        = flow/hailux_ctrl.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The kit's libraries bracket the channel's 1.62 to 1.98 V and -20 to 85 C.
# The fast library stops at 1.95 V, the highest supply the kit characterises.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = flow/corner_slack.tcl
