#-------------------------------------------------------------------------------
# config.mk  ORFS design settings of the calibration logic
#-------------------------------------------------------------------------------

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = thadrz_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/thadrz_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis
# ORFS hands the SDC's period in ns to ABC, which reads it as ps.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Corners
# The slow view (ss, 1.60 V, -40 C) lies beyond the low supply cold, which at
# this supply is slower than hot because of temperature inversion, and the fast
# view (ff, 1.95 V, -40 C) lies beyond the high supply cold.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Timing repair
# Repair after the tree runs in POST_CTS_TCL, because the SDC has to be read
# again with the tree built. SDC_FILE is cleared by then, so the path goes
# under a name of its own.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export THADRZ_SDC             = $(SDC_FILE)

# Run
export NUM_CORES = 2
