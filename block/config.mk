# The demonstrator block on the zeox platform

export DESIGN_NAME = aon_counter_top
export DESIGN_NICKNAME = aon_counter
export PLATFORM = zeox

export ZEOX_ROOT ?= $(error ZEOX_ROOT is not set)
export VERILOG_FILES = $(ZEOX_ROOT)/block/rtl/aon_counter.v $(ZEOX_ROOT)/block/rtl/aon_cells.v \
    $(ZEOX_ROOT)/block/rtl/aon_counter_top.v
export SDC_FILE = $(PLATFORM_DIR)/constraint.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

export PRE_FLOORPLAN_TCL = $(ZEOX_ROOT)/block/keep_cells.tcl
export POST_FLOORPLAN_TCL = $(ZEOX_ROOT)/block/release_cells.tcl
