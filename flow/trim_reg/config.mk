# ORFS configuration for trim_reg on sky130hd
TRIM_REG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TRIM_REG_ROOT := $(abspath $(TRIM_REG_DIR)/../..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_reg
export DESIGN_NICKNAME = trim_reg
export PLATFORM = sky130hd

# Read the RTL with the slang front end
export VERILOG_FILES = $(TRIM_REG_ROOT)/rtl/trim_reg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TRIM_REG_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 40000

# Repair and report at both ends of 1.62 to 1.98 V and -40 to 85 C. At 1.60 V the cells are
# slower cold than hot on this block's worst path (temperature inversion), so the slow corner
# is the cold one. The kit has no 1.98 V Liberty, so the fast corner is 1.95 V, the highest.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 60
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.75

# Repair after the tree with the SDC read again, because SDC_FILE is unset by then
export SKIP_CTS_REPAIR_TIMING = 1
export TRIM_REG_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(TRIM_REG_DIR)/post_cts.tcl

# Write the per-corner slacks, areas and constraint checks that run.py reads
export POST_FINAL_REPORT_TCL = $(TRIM_REG_DIR)/final_checks.tcl

# Pad the tie cell before every legalisation
export PRE_DETAIL_PLACE_TCL = $(TRIM_REG_DIR)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(TRIM_REG_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(TRIM_REG_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(TRIM_REG_DIR)/tie_padding.tcl
