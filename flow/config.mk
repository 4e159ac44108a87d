# ---------------------------------------------------------------- config.mk
# Stock flow settings for the column logic on sky130hd

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LIBERTY_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = column_logic
export DESIGN_NICKNAME = column_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/column_logic.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/column_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- synthesis
# The stock flow takes abc's period in picoseconds from clk_period of the
# SDC, which is in nanoseconds, so the period is given here.

export SYNTH_ARGS             = -noabc
export ABC_CLOCK_PERIOD_IN_PS = 125000

# ---------------------------------------------------------------- corners
# Slow is ss at 1.60 V and 100 C, just outside the 1.62 V and 85 C ends of
# the range. Fast is ff at 1.95 V and -40 C, the highest supply among the
# kit's views, 30 mV short of the 1.98 V end.

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- threads
# OpenROAD takes every core by default, and its threads spin against the
# other benches on shared cores (global placement took 106 s of wall time
# and 631 s of CPU with eight threads). One thread keeps it short and
# repeatable.

export NUM_CORES = 1

# ---------------------------------------------------------------- floorplan and repair

export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export TNS_END_PERCENT   = 100
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- reports

export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corners.tcl
