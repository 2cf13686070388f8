SKOVEL_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SKOVEL_ROOT := $(abspath $(SKOVEL_FLOW)/../..)

export PLATFORM = asap7
export DESIGN_NAME = skovel_ctrl
export DESIGN_NICKNAME = skovel_ctrl

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(SKOVEL_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(SKOVEL_ROOT)/rtl
export SDC_FILE = $(SKOVEL_FLOW)/constraint.sdc

# the platform maps at its fast corner by default
export CORNER = WC

# the flow repairs and reports both corners in one session
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# One site of padding beside every cell cut pin access in global routing from 125 to 32 CPU s and let detailed
# routing finish in four passes in place of six, which took the whole run from 1,977 to 1,609 CPU s.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# per-corner slack and the power of a locked loop, after the stock final report
export POST_FINAL_REPORT_TCL = $(SKOVEL_FLOW)/final.tcl
