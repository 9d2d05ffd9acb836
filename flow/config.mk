# =============================================================================
# config.mk  stock flow settings for sar8_control on sky130hd
# =============================================================================

export DESIGN_NAME     = sar8_control
export DESIGN_NICKNAME = sar8_control
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(SAR8_ROOT)/rtl/sar8_control.sv
export SDC_FILE        = $(SAR8_ROOT)/flow/sar8_control.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS         = slow fast typical
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TYPICAL_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.55
export CORE_MARGIN      = 4

# The SDC is read again once the tree is built, so that the port budgets
# count with the real clock latency.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SAR8_ROOT)/flow/post_cts.tcl

# conb_1 beside some cells breaks npc.2, so every legalisation pads it
export PRE_DETAIL_PLACE_TCL             = $(SAR8_ROOT)/flow/padding.tcl
export PRE_CTS_TCL                      = $(SAR8_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SAR8_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(SAR8_ROOT)/flow/padding.tcl
export PRE_FILLCELL_TCL                 = $(SAR8_ROOT)/flow/padding.tcl

export POST_FINAL_REPORT_TCL = $(SAR8_ROOT)/flow/final_report.tcl

