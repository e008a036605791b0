export PLATFORM         = asap7
export DESIGN_NAME      = maywake_logic
export DESIGN_NICKNAME  = maywake_logic

export VERILOG_FILES    = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE         = $(DESIGN_DIR)/constraint.sdc

# corners
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# floorplan
# 25 % and 0.35: at 40 % and 0.55 the detailed router's first pass alone took 3742 CPU s
# and left 8199 violations; spread this thin the whole route takes about 4400 CPU s
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.35

# run time
export SKIP_LAST_GASP   = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_REPORT_METRICS = 1
