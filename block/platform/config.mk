# zeox platform for OpenROAD-flow-scripts: the kit's ihp-sg13g2 technology and our cells.
# block/flow.tcl assembles it in build/platform/zeox and sets ZEOX_BUILD.

export KIT_PLATFORM_DIR = $(FLOW_HOME)/platforms/ihp-sg13g2
export ZEOX_BUILD ?= $(error ZEOX_BUILD is not set)

# Technology, cells and views; the site LEF is read after the tech LEF, and the cells after it
export TECH_LEF = $(KIT_PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(ZEOX_BUILD)/lef/zeox_hv_site.lef
export ADDITIONAL_LEFS = $(sort $(wildcard $(ZEOX_BUILD)/lef/hv_*.lef))
export LIB_FILES = $(ZEOX_BUILD)/lib/zeox_hv_typ_3p30V_25C.lib
export GDS_FILES = $(sort $(wildcard $(ZEOX_BUILD)/gds/hv_*.gds))
export CDL_FILE = $(PLATFORM_DIR)/zeox_hv.cdl

export DONT_USE_CELLS = hv_tap hv_fill_1 hv_fill_2
export FILL_CELLS = hv_fill_2 hv_fill_1

# Synthesis
export TIEHI_CELL_AND_PORT = hv_tiehi L_HI
export TIELO_CELL_AND_PORT = hv_tielo L_LO
export MIN_BUF_CELL_AND_PORTS = hv_buf_2 A X
export ABC_DRIVER_CELL = hv_buf_2
export ABC_LOAD_IN_FF = 12.0

# abc takes its delay target in ps, and the flow reads the SDC's clk_period, which is in ns
export ABC_CLOCK_PERIOD_IN_PS = $(shell awk '$$1 == "set" && $$2 == "clk_period" { print $$3 * 1000 }' $(SDC_FILE))

# Floorplan
export PLACE_SITE = zeox_hv
export CORE_MARGIN = 10.08
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3

# Clock tree and routing
export CTS_BUF_LIST = hv_buf_2
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export FASTROUTE_TCL = $(KIT_PLATFORM_DIR)/fastroute.tcl

# Extraction and IR drop
export RCX_RULES = $(KIT_PLATFORM_DIR)/rcx_patterns.rules
export PWR_NETS_VOLTAGES = VDD 3.3
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1

# Stream out; the flow looks for a layer map only under its own platform folder
export KLAYOUT_TECH_FILE = $(KIT_PLATFORM_DIR)/sg13g2.lyt
export GDS_LAYER_MAP = $(KIT_PLATFORM_DIR)/sg13g2.map
