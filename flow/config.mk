# ORFS configuration of lemclk_ctrl on asap7
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM        = asap7
export DESIGN_NAME     = lemclk_ctrl
export DESIGN_NICKNAME = lemclk_ctrl

# sources
export SYNTH_HDL_FRONTEND   = slang
export VERILOG_FILES        = $(sort $(wildcard $(RTL_DIR)/*.sv))
export VERILOG_INCLUDE_DIRS = $(RTL_DIR)
export SDC_FILE             = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the script reads this copy of the name.
export LEMCLK_SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# synthesis
# The slowest path has a third of the REF period to spare, so ABC maps for area.
export ABC_AREA = 1

# corners
# The platform's default corner is the fast one. Synthesis maps at the slow corner, and every
# repair after it sees both.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.50

# timing repair
# The repair after CTS runs in post_cts.tcl instead, which reads the SDC again with the tree
# built, so that what the SDC derives from the tree holds during the repair.
export HOLD_SLACK_MARGIN      = 20
export SETUP_SLACK_MARGIN     = 0
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SKIP_LAST_GASP         = 1
