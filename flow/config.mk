# ==============================================================================
# config.mk: stock ORFS settings for the wake-up sequencer
# ==============================================================================

FRAFUSE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(FRAFUSE_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FRAFUSE_ROOT)/flow/constraint.sdc

# SDC_FILE is erased before clock tree synthesis, and the hook re-reads it
export SEQUENCER_SDC      = $(FRAFUSE_ROOT)/flow/constraint.sdc

# The stock rule reads the period in ps from the SDC, which is in ns
export ABC_CLOCK_PERIOD_IN_PS = 20000

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# Repair waits for the hook, which times the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FRAFUSE_ROOT)/flow/post_cts.tcl

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# Core wide enough for the stock grid's met4 and met5 straps
export DIE_AREA           = 0 0 80 80
export CORE_AREA          = 10 10 70 70
export PLACE_DENSITY      = 0.5

# conb_1 padding before every legalisation
export PRE_DETAIL_PLACE_TCL             = $(FRAFUSE_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FRAFUSE_ROOT)/flow/padding.tcl
export PRE_CTS_TCL                      = $(FRAFUSE_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FRAFUSE_ROOT)/flow/padding.tcl
