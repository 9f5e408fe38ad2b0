# weavelock loop logic on the stock ORFS asap7 platform
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export PLATFORM    = asap7
export DESIGN_NAME = weavelock_logic

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/weavelock_logic.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export IO_CONSTRAINTS     = $(FLOW_DIR)/io.tcl

# Synthesis maps to the slow library, because the platform's default corner is the fast one. The
# repair steps then see both corners.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# ps, as in the platform's Liberty
export HOLD_SLACK_MARGIN = 20

# About 3,400 cells and 410 um2 after synthesis, 464 um2 once routed, so the 39.69 um core fills to 29%.
# The hops and the gear took the block from 1,500 cells, and the core grew with it.
export DIE_AREA      = 0 0 44 44
export CORE_AREA     = 2.16 2.16 41.85 41.85
export PLACE_DENSITY = 0.60

# Two sites of padding in global placement and one in detailed placement keep most cells from abutting,
# which halved the pin access analysis in global routing, and detailed routing took no longer.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export SKIP_LAST_GASP = 1

# Detailed routing takes the pin access that global routing has already stored in the database,
# rather than working it out a second time. The other arguments are the flow's defaults.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# No figure reads the final report's IR drop analysis
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# Timing-driven placement stopped this block in its rebuffering pass (RSZ-2008, "wire step options
# empty"). At 250 MHz it has little to gain, so placement is wirelength-driven, and repair_design and
# repair_timing still run after it.
export GPL_TIMING_DRIVEN = 0
