# ORFS design config of the Lode-Chain test block (used by blocks/block.mk; paths come from it).
export DESIGN_NAME = lode_block
export PLATFORM    = ihp-sg13g2
export PLATFORM_DIR = $(LODE_PLATFORM)

# The netlist is structural (our cells only): synthesis is skipped, the netlist is read as it is.
export SYNTH_NETLIST_FILES = $(LODE_REPO)/blocks/lode_block.v
export VERILOG_FILES = $(LODE_REPO)/blocks/lode_block.v
export SDC_FILE = $(LODE_REPO)/blocks/lode_block.sdc

export ADDITIONAL_TYP_LIBS = $(LODE_TYP_LIB)
export ADDITIONAL_SLOW_LIBS = $(LODE_SLOW_LIB)

export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4.8
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100
# Keep the designed instances: the resizer may add our buffers but not swap or remove our cells.
export PRE_FLOORPLAN_TCL = $(LODE_REPO)/blocks/dont_touch.tcl
export PRE_CTS_TCL = $(LODE_REPO)/blocks/cts_pre.tcl
export POST_CTS_TCL = $(LODE_REPO)/blocks/cts_post.tcl
export SKIP_CTS_REPAIR_TIMING = 1
# The library has no antenna diode cell.
export SKIP_ANTENNA_REPAIR = 1
# Hold margin (ns) of the buffer-only hold repair after CTS (cts_post.tcl).
export LODE_HOLD_MARGIN = 0.1
# Detailed routing keeps OpenROAD's fixed default seed: ORFS passes -or_seed / -or_k only when these are set
# (scripts/detail_route.tcl), so a stray environment variable must not reach the flow.
unexport OR_SEED OR_K
