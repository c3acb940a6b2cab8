# zeox: 3.3 V always-on standard cells for IHP SG13G2

PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH    ?= tclsh
PYTHON_EXE ?= python3
FLOW_HOME ?= /opt/orfs/flow

CELLS     := hv_inv_1 hv_nand2_1 hv_aoi21_1 hv_dfrbp_1 hv_buf_2 hv_tiehi hv_tielo hv_tap hv_fill_1 hv_fill_2 \
             hv_inv_2 hv_inv_4 hv_nor2_1 hv_mux2_1 hv_nand3_1 hv_oai21_1 hv_dfrbp_2
LOGIC     := hv_inv_1 hv_nand2_1 hv_aoi21_1 hv_dfrbp_1 hv_buf_2 hv_tiehi hv_tielo \
             hv_inv_2 hv_inv_4 hv_nor2_1 hv_mux2_1 hv_nand3_1 hv_oai21_1 hv_dfrbp_2
LIBERTY   := $(CELLS)
CORNERS   := typ_3p30V_25C slow_3p00V_125C fast_3p60V_m40C
GENERATOR := $(wildcard generator/*.tcl)

MAG := $(CELLS:%=build/mag/%.mag)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

.PHONY: all mag gds lef lib verilog report datasheets leakage block views test clean
.DELETE_ON_ERROR:

all: mag gds lef lib verilog report datasheets block

mag: $(MAG)
gds: $(GDS)
lef: $(LEF) build/lef/zeox_hv_site.lef

# One Magic run draws a cell and writes its .mag, GDS and LEF together
build/mag/%.mag: cells/%.cdl cells/%.tcl $(GENERATOR)
	@mkdir -p build/log
	ZEOX_CELL=$* ZEOX_CELLS=cells ZEOX_BUILD=build \
	    $(MAGIC) generator/build.tcl > build/log/$*.magic.log 2>&1 \
	    || { grep '^zeox:' build/log/$*.magic.log >&2; exit 1; }

build/gds/%.gds build/lef/%.lef: build/mag/%.mag
	@test -f $@

report: build/doc/cells.md

KIT_LIBERTY      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_FAST_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

build/doc/cells.md: views/cells_report.tcl $(LEF) $(CELLS:%=cells/%.cdl) $(GENERATOR) char/config.tcl \
        build/char/hv_dfrbp_1_function_extracted.txt $(LIB) views/verilog.tcl views/liberty_reader.tcl \
        char/corners.tcl signoff/zeox.toml signoff/zeox.limits.toml $(KIT_LIBERTY) $(KIT_FAST_LIBERTY)
	PDK_ROOT=$(PDK_ROOT) $(TCLSH) views/cells_report.tcl $@ $(CELLS)

build/lef/zeox_hv_site.lef: lef/zeox_hv_site.lef
	@mkdir -p build/lef
	cp $< $@

# ngspice copies of the CDL, and the flip-flop's function bench on its copy and on its extraction
SPICE    := $(patsubst cells/%.cdl,build/spice/%.spice,$(wildcard cells/*.cdl))
FUNCTION := char/function.tcl char/corners.tcl char/spice.tcl char/spiceinit char/benches/hv_dfrbp_1_function.sp \
            signoff/zeox.limits.toml
.PHONY: spice function function-extracted

spice: $(SPICE)
function: build/char/hv_dfrbp_1_function.txt
function-extracted: build/char/hv_dfrbp_1_function_extracted.txt

build/spice/%.spice: cells/%.cdl char/cdl_spice.tcl
	$(TCLSH) char/cdl_spice.tcl $< $@

build/char/hv_dfrbp_1_function.txt: build/spice/hv_dfrbp_1.spice $(FUNCTION)
	PDK_ROOT=$(PDK_ROOT) $(TCLSH) char/function.tcl $< $@

# sign-off's own extraction, the netlist that its checks simulate
EXTRACTED := $(LOGIC:%=build/extracted/%.spice)
$(EXTRACTED) &: $(LOGIC:%=build/gds/%.gds) $(LOGIC:%=cells/%.cdl) signoff/zeox.toml
	signoff extract signoff/zeox.toml $(LOGIC)

build/char/hv_dfrbp_1_function_extracted.txt: build/extracted/hv_dfrbp_1.spice $(FUNCTION)
	PDK_ROOT=$(PDK_ROOT) $(TCLSH) char/function.tcl $< $@

# Liberty at every corner from one characterisation run, and Verilog from the typical Liberty
LIB     := $(CORNERS:%=build/lib/zeox_hv_%.lib)
VERILOG := $(LIBERTY:%=build/verilog/%.v)
CHAR    := char/characterise.tcl char/config.tcl char/describe.tcl char/benches.tcl char/liberty.tcl \
           char/liberty_flop.tcl char/session.tcl char/search.tcl char/flop_benches.tcl \
           char/flop_constraints.tcl char/flop_tables.tcl char/spice.tcl char/function.tcl char/corners.tcl \
           char/spiceinit signoff/zeox.toml signoff/zeox.limits.toml

lib: $(LIB)
verilog: $(VERILOG)

# JOBS ngspice sessions share the benches of every corner (make lib JOBS=4); nproc when unset
$(LIB) &: $(patsubst %,build/extracted/%.spice,$(filter $(LOGIC),$(LIBERTY))) $(LIBERTY:%=cells/%.char) \
        $(LIBERTY:%=build/lef/%.lef) $(CHAR) generator/lef_sites.tcl
	PDK_ROOT=$(PDK_ROOT) $(TCLSH) char/characterise.tcl $(if $(JOBS),-jobs $(JOBS)) build/lib $(LIBERTY)

$(VERILOG) &: build/lib/zeox_hv_typ_3p30V_25C.lib views/verilog.tcl views/liberty_reader.tcl
	$(TCLSH) views/verilog.tcl $< build/verilog $(LIBERTY)

# Every leakage state of the built Liberty simulated again. It reads build/lib as it stands and
# has no rule that remakes it, so that a fault's damaged copy is the one read.
leakage:
	PDK_ROOT=$(PDK_ROOT) $(TCLSH) char/leakage_check.tcl build/lib

# OpenSTA's power of each flop at typ against the energy that ngspice draws from its extraction
.PHONY: flop-power
flop-power: build/lib/zeox_hv_typ_3p30V_25C.lib build/extracted/hv_dfrbp_1.spice build/extracted/hv_dfrbp_2.spice
	PDK_ROOT=$(PDK_ROOT) $(TCLSH) char/flop_power.tcl $< hv_dfrbp_1 hv_dfrbp_2

# One datasheet and one drawing per cell, from the Liberty, the LEF and the CDL
DATASHEETS := $(CELLS:%=build/datasheets/%.md) $(CELLS:%=build/datasheets/%.svg)
datasheets: $(DATASHEETS)

$(DATASHEETS) &: views/datasheet.tcl views/liberty_reader.tcl views/lef_reader.tcl views/cells_report.tcl \
        views/verilog.tcl $(LIB) $(LEF) $(CELLS:%=cells/%.cdl) $(GENERATOR) char/config.tcl char/corners.tcl \
        signoff/zeox.toml signoff/zeox.limits.toml char/benches/hv_tap_leakage.sp char/benches/hv_fill_rails.sp
	$(TCLSH) views/datasheet.tcl build/datasheets $(CELLS)

# The demonstrator block: synthesis to final with OpenROAD-flow-scripts on a platform assembled
# in build/platform, then the cell list, the tap spacing, timing at every corner, power and a picture
BLOCK_PLATFORM ?= block/platform
BLOCK_DIR      ?= build/block
BLOCK_SOURCES  := $(wildcard block/rtl/*.v) block/config.mk block/keep_cells.tcl block/release_cells.tcl block/flow.tcl
BLOCK          := $(addprefix $(BLOCK_DIR)/,6_final.odb 6_final.gds 6_final.v 6_final.spef 6_final.def \
                  6_final.sdc 6_final.cdl stage_times.txt)
PHYSICAL       := $(filter-out $(LOGIC),$(CELLS))
LAYER_COLOURS  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

block: $(BLOCK) $(BLOCK_DIR)/cells.txt $(BLOCK_DIR)/taps.txt $(BLOCK_DIR)/timing.txt $(BLOCK_DIR)/power.txt \
       $(BLOCK_DIR)/aon_counter.png

$(BLOCK) &: $(BLOCK_SOURCES) $(wildcard $(BLOCK_PLATFORM)/*) $(LIB) $(LEF) $(GDS) build/lef/zeox_hv_site.lef \
        $(CELLS:%=cells/%.cdl)
	FLOW_HOME=$(FLOW_HOME) $(TCLSH) block/flow.tcl $(BLOCK_PLATFORM) build/platform $(BLOCK_DIR)

$(BLOCK_DIR)/cells.txt: $(BLOCK_DIR)/6_final.v $(BLOCK_DIR)/6_final.def block/cell_list.tcl block/def_reader.tcl
	$(TCLSH) block/cell_list.tcl $(BLOCK_DIR)/6_final.v $(BLOCK_DIR)/6_final.def "$(LOGIC)" "$(PHYSICAL)" \
	    > $@.part || { cat $@.part; exit 1; }
	mv $@.part $@

$(BLOCK_DIR)/taps.txt: $(BLOCK_DIR)/6_final.def build/lef/hv_tap.lef block/tap_spacing.tcl block/def_reader.tcl \
        generator/template.tcl
	$(TCLSH) block/tap_spacing.tcl $(BLOCK_DIR)/6_final.def build/lef/hv_tap.lef > $@.part || { cat $@.part; exit 1; }
	mv $@.part $@

$(BLOCK_DIR)/timing.txt: $(BLOCK_DIR)/6_final.v $(BLOCK_DIR)/6_final.spef $(LIB) block/sta.tcl char/corners.tcl \
        signoff/zeox.toml signoff/zeox.limits.toml $(BLOCK_PLATFORM)/constraint.sdc
	ZEOX_BUILD=build BLOCK_DIR=$(BLOCK_DIR) SDC=$(BLOCK_PLATFORM)/constraint.sdc RUN_DIR=$(BLOCK_DIR) \
	    sta -no_init -exit block/sta.tcl > $@.part 2>&1 || { tail -20 $@.part >&2; exit 1; }
	mv $@.part $@
	@sed -n '/^setup slack/,$$p' $@

$(BLOCK_DIR)/power.txt: $(BLOCK_DIR)/6_final.v $(BLOCK_DIR)/6_final.spef build/lib/zeox_hv_typ_3p30V_25C.lib \
        block/power.tcl $(BLOCK_PLATFORM)/constraint.sdc
	ZEOX_BUILD=build BLOCK_DIR=$(BLOCK_DIR) SDC=$(BLOCK_PLATFORM)/constraint.sdc \
	    sta -no_init -exit block/power.tcl > $@.part 2>&1 || { tail -20 $@.part >&2; exit 1; }
	mv $@.part $@
	@sed -n '/^power /p' $@

$(BLOCK_DIR)/aon_counter.png: $(BLOCK_DIR)/6_final.gds block/picture.py
	$(PYTHON_EXE) block/picture.py $< $(LAYER_COLOURS) $@

# The block's standby leakage by held state at every corner, with the NWell junction as a line
# of its own, then the reset state at typ against one ngspice operating point of the whole block
STANDBY := block/standby.tcl block/standby_bench.tcl block/netlist_reader.tcl block/icarus.tcl \
           block/well_junction.tcl block/nwell.py block/standby_spice.tcl views/liberty_reader.tcl \
           char/describe.tcl char/function.tcl char/corners.tcl char/spice.tcl char/spiceinit signoff/zeox.limits.toml
.PHONY: standby
standby: $(BLOCK_DIR)/6_final.v $(BLOCK_DIR)/6_final.gds $(LIB) $(VERILOG) $(EXTRACTED) $(STANDBY)
	PDK_ROOT=$(PDK_ROOT) PYTHON_EXE=$(PYTHON_EXE) $(TCLSH) block/standby.tcl $(BLOCK_DIR)/6_final.v \
	    $(BLOCK_DIR)/6_final.gds build/lib build/verilog $(BLOCK_DIR)
	PDK_ROOT=$(PDK_ROOT) $(TCLSH) block/standby_spice.tcl $(BLOCK_DIR)/standby_instances.txt \
	    $(BLOCK_DIR)/6_final.v build/extracted build/standby/spice

# The counter's RTL mapped onto the kit's 1.2 V cells and onto ours, as context for doc/block.md
.PHONY: context
context: $(BLOCK_DIR)/context.txt

$(BLOCK_DIR)/context.txt: block/rtl/aon_counter.v block/context.tcl block/context_synth.tcl block/cell_list.tcl \
        block/def_reader.tcl views/liberty_reader.tcl build/lib/zeox_hv_typ_3p30V_25C.lib $(KIT_LIBERTY)
	$(TCLSH) block/context.tcl $(KIT_LIBERTY) build/lib/zeox_hv_typ_3p30V_25C.lib $@

# Our KLayout LVS on the routed block against its CDL, in four terminals: make lvs-block [REF=FILE]
REF_BLOCK = $(if $(REF),$(REF),$(BLOCK_DIR)/6_final.cdl)
.PHONY: lvs-block
lvs-block: $(BLOCK_DIR)/6_final.gds $(BLOCK_DIR)/6_final.cdl
	$(TCLSH) lvs/run.tcl block $(BLOCK_DIR)/6_final.gds aon_counter_top $(REF_BLOCK) build/lvs/block.txt

# KLayout LVS with the reader delegate: each tapless cell against its CDL (MOS3), and the
# tap-flanked array against the netlist written from its placement (MOS4)
TAPLESS  := $(filter-out hv_tap,$(CELLS))
LVS_DECK := lvs/zeox.lvs lvs/mos_reader.rb lvs/report.rb lvs/ties.rb lvs/bodies.rb lvs/run.tcl
.PHONY: array array-own lvs lvs-cell lvs-array

array: build/array/array.gds

build/array/array.gds: lvs/array.py $(GDS) $(CELLS:%=cells/%.cdl)
	$(PYTHON_EXE) lvs/array.py build/array hv_tap $(TAPLESS)

build/array/array.spice: build/array/array.gds
	@test -f $@

lvs: $(TAPLESS:%=build/lvs/%.txt) build/lvs/array.txt

build/lvs/%.txt: build/gds/%.gds cells/%.cdl $(LVS_DECK)
	$(TCLSH) lvs/run.tcl cell build/gds/$*.gds $* cells/$*.cdl $@

build/lvs/array.txt: build/array/array.gds build/array/array.spice $(LVS_DECK)
	$(TCLSH) lvs/run.tcl array build/array/array.gds array build/array/array.spice $@

# one comparison against a reference of one's own: make lvs-cell CELL=NAME REF=FILE
lvs-cell: build/gds/$(CELL).gds
	@test -n "$(CELL)" -a -n "$(REF)" || { echo "lvs-cell: give CELL=NAME and REF=FILE" >&2; exit 1; }
	$(TCLSH) lvs/run.tcl cell build/gds/$(CELL).gds $(CELL) $(REF) build/lvs/own/$(CELL).txt

# an array of one's own in OUT, with one cell's CDL or GDS taken from another file:
#   make array-own OUT=DIR [CDL=CELL=FILE] [LAYOUT=CELL=FILE]
array-own: $(GDS)
	@test -n "$(OUT)" || { echo "array-own: give OUT=DIR" >&2; exit 1; }
	$(PYTHON_EXE) lvs/array.py $(if $(CDL),--cdl $(CDL)) $(if $(LAYOUT),--gds $(LAYOUT)) $(OUT) hv_tap $(TAPLESS)

# the array against an array netlist of one's own: make lvs-array [REF=FILE]
REF_ARRAY = $(if $(REF),$(REF),build/array/array.spice)
lvs-array: build/array/array.gds
	$(TCLSH) lvs/run.tcl array build/array/array.gds array $(REF_ARRAY) build/lvs/own/array.txt

# Copy the built views into the committed folders
views: lef lib verilog report datasheets
	cp $(LEF) lef/
	@mkdir -p lib verilog doc/datasheets
	cp $(LIB) lib/
	cp $(VERILOG) verilog/
	cp build/doc/cells.md doc/cells.md
	rm -f doc/datasheets/*
	cp $(DATASHEETS) doc/datasheets/

test: all
	$(TCLSH) tests/run.tcl

clean:
	rm -rf build
