# zuloom -- what a user asks for.
#   make leaf  CELL=cfglat_1   draw one cell: .mag, GDS, CDL, LEF under build/cells/
#   make check CELL=cfglat_1   every per-cell gate, each printing its figure
#   make char  CORNER=tt       the Liberty of every leaf at that corner, into views/
#   make views                 every library view (LEF, Liberty per corner, Verilog) into views/
#   make macro                 the routed block (a configuration slice of the five cells):
#                              reports/block_cfgslice.txt and the README's run-mode figure
#   make block                 the same block into build/ only (what the gates read)
#   make tile                  the CLB tile (LUT=4 TRACKS=4, the spec's; others into build/tiles/):
#                              its Verilog, description, README tables and picture under tiles/clb/,
#                              its layout placed by Tcl and routed by OpenROAD on two track sets,
#                              DRC and LVS of it and of two tiles abutted (GDS under build/ only),
#                              the report reports/tile_clb.txt
#   make bench-char CORNER=tt REF=HEAD   characterization's cost: the corner on one core by this
#                              tree's characterizer and REF's side by side: reports/bench_char_<corner>.txt
#   make test                  set-up, every view rebuilt into build/views, every gate
SHELL   := /bin/bash
CELL    ?= cfglat_1
CORNER  ?= tt
CORNERS := tt ss ff
NUM_CORES ?= $(shell nproc)
export NUM_CORES
ZU      := tclsh zu/cli.tcl
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc zuloom.tcl
CELLS   := $(notdir $(wildcard cells/*))

.PHONY: tile test-tile bench-char all setup leaf leaves check char views macro block test clean kit rebuild-lef rebuild-char test-char test-block

# The main job: every library view, then the routed block.
all: setup views macro

setup: build/.setup
build/.setup: .ci/setup
	bash .ci/setup
	@mkdir -p build && touch $@

kit:
	@$(ZU) kit_root >/dev/null

LUT    ?= 4
TRACKS ?= 4
tile: leaves
	$(ZU) tile clb -lut $(LUT) -tracks $(TRACKS)

leaf: kit
	@$(ZU) need_tool magic
	@echo "zu::leaf $(CELL); quit -noprompt" | $(MAGIC) | grep -v '^Reading "' ; test -f build/cells/$(CELL)/zuloom__$(CELL).gds

leaves: kit
	@for c in $(CELLS); do $(MAKE) --no-print-directory leaf CELL=$$c || exit 1; done

# The per-cell gates read the views rebuilt into build/views (remade when
# any source is newer).
check: leaf build/views/.done
	ZU_CELLS=$(CELL) tclsh tests/all.tcl -file "cell_*.test"

# Each run prints the transients it ran and the time it took (by group: a
# zuloom cell beside its kit peer), then its report: each cell beside its
# peer, and how far each peer lands from the kit's own Liberty (the
# characterizer's calibration).  Characterization is a pool of jobs (a
# group at a corner, a group in a calibration model set), NUM_CORES at a
# time, one ngspice thread each (zu/char/pool.tcl).
char: leaves
	$(ZU) char $(CORNER) views
	@cat reports/char_$(CORNER).txt

views: leaves
	$(ZU) write_lef views
	$(ZU) char_corners "$(CORNERS)" views
	@for c in $(CORNERS); do cat reports/char_$$c.txt; done
	$(ZU) write_verilog views
	$(ZU) datasheets

# Rebuild every view into build/views; the rebuild gate compares it with views/.
SOURCES := spec.tcl zuloom.tcl $(wildcard zu/*.tcl zu/*/*.tcl zu/*/*.py) $(wildcard cells/*/*.tcl cells/*/*.spice cells/*/*.v)
build/views/.done: $(SOURCES)
	$(MAKE) rebuild-lef
	$(MAKE) rebuild-char

# The library LEF into build/views; zu::write_lef remakes every leaf under
# build/cells on the way, so nothing else may read build/cells meanwhile.
rebuild-lef: kit
	mkdir -p build/views
	$(ZU) write_lef build/views

# The Liberty at every corner and the Verilog from the leaves as they are
# (rebuild-lef made them).
rebuild-char:
	$(ZU) char_corners "$(CORNERS)" build/views
	@for c in $(CORNERS); do cat build/views/char_$$c.txt; done
	$(ZU) write_verilog build/views
	touch build/views/.done

macro: leaves
	$(ZU) macro

REF ?= HEAD
bench-char: leaves
	$(ZU) char_bench $(CORNER) $(REF)
	@cat reports/bench_char_$(CORNER).txt

block: leaves
	$(ZU) block_build

# The gates check what the build left; a build that fails leaves files
# missing, and the gates that need them fail by name, so the run always ends
# with its count.  The leaves and the LEF first (the only step that writes
# build/cells); then characterization, the routed block and the tiles'
# layouts side by side (the block and the tiles read the committed views/
# and the leaves, not build/views), sharing the cores; then the gates.
test: setup kit
	rm -f build/views/.done
	-$(MAKE) rebuild-lef
	-$(MAKE) --no-print-directory -j2 --output-sync=target test-char test-block test-tile
	tclsh tests/all.tcl

test-char:
	-$(MAKE) rebuild-char
test-block:
	-$(ZU) block_build
test-tile:
	-$(ZU) tile_layout_builds

clean:
	rm -rf build
