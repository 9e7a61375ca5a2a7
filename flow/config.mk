# DWA logic on sky130hd

export DESIGN_NAME = dwa
export DESIGN_NICKNAME = dwa
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/dwa.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/dwa.sdc
export SYNTH_HDL_FRONTEND = slang

# Map the ones count to plain gates
# The kit's full adders take about 1 ns each at the slow corner, in a path that has little more.
export ADDER_MAP_FILE :=

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Time and repair at the slow and fast corners
# The slow view is at 1.6 V and -40 C and the fast one at 1.95 V and -40 C, which bracket the
# specification's corners on VDDA (1.7 V at -20 C, 1.9 V at 85 C). At 1.6 V the cold view is
# slower than the one at 100 C, and at 1.95 V the cold one is the faster.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Delay the strobe after the tree is built, then repair (flow/post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
# Six clkdlybuf4s50 stages delay the strobe about as much as the four dlygate4sd3 that they replaced
export STROBE_DELAY_STAGES = 6

# Write each corner's worst slacks after the final report (flow/corners.tcl)
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corners.tcl
