# ============================================================================
# config.mk  ORFS settings of the wake-up sequencer
# ============================================================================
export DESIGN_NAME        = wake_seq
export DESIGN_NICKNAME    = wake_seq
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/wake_seq.sv
export SDC_FILE           = $(SEQ_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------
# The slow library is the one nearest the macro's 1.62 V hot corner, and the
# fast one its 1.98 V cold corner, where hold is hardest.
SEQ_LIB_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# core edges on the unithd site grid (0.46 by 2.72 um)
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5.52 5.44 54.74 54.4
export PLACE_DENSITY      = 0.5

# ----------------------------------------------------------------------------
# Route and report
# ----------------------------------------------------------------------------
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5
export POST_FINAL_REPORT_TCL        = $(SEQ_ROOT)/flow/corner_slack.tcl
