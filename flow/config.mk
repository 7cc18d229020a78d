export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

# DESIGN
export DESIGN_NAME = sar
export DESIGN_NICKNAME = sar
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/sar.sdc

# CORNERS
# The slow library is the kit's slowest near the channel's 1.62 V supply (cold, by temperature
# inversion). The fast library near 1.98 V is timed at 100 C and at -40 C, where hold is worst.
export KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast fast_cold
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export FAST_COLD_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2

# TIMING REPAIR
# Repair after the tree is built runs in the hook, once the SDC has been read again with the
# tree in place. SDC_FILE is gone by then, so the hook takes the path from SAR_SDC. Hold is
# repaired to 100 ps, above the few tens of ps by which a fresh extraction can move it.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export SAR_SDC = $(SDC_FILE)

# REPORTS
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
