export DESIGN_NAME     = uvmon_trim
export DESIGN_NICKNAME = uvmon_trim
export PLATFORM        = sky130hd

# SOURCES
export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/uvmon_trim.sv
export SDC_FILE           = $(DESIGN_DIR)/uvmon_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Synthesis maps at the typical corner. Placement, the tree and routing repair against both.
SKY130_HD_LIB      = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.60

# TIMING REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# FINAL REPORT
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/skip_images.tcl
