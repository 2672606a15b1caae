# block/cfgslice/config.mk -- OpenROAD-flow-scripts (sky130hd) set-up of the
# configuration slice.  Run through `make macro` (zu::macro in zu/block/flow.tcl),
# which first writes the SDC and flow.mk from spec.tcl into the build folder
# and then runs the flow there, outside $FLOW_HOME:
#   cd build/block/cfgslice && TMPDIR=/tmp make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/../../../block/cfgslice/config.mk
ZU_BLOCK_SRC   := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ZU_ROOT        ?= $(abspath $(ZU_BLOCK_SRC)/../..)
ZU_BLOCK_BUILD ?= $(ZU_ROOT)/build/block/cfgslice
ifeq ($(wildcard $(ZU_BLOCK_BUILD)/flow.mk),)
  $(error no $(ZU_BLOCK_BUILD)/flow.mk: run `make macro`, which writes it from spec.tcl)
endif
# Written by zu::block_write_inputs from spec.tcl: ZU_CORNER, ZU_SDC,
# ZU_RCX_RULES (the corner's OpenRCX deck), ZU_CELL_LEFS, ZU_CELL_LIBS (the
# corner's Liberty), ZU_CELL_GDS.
include $(ZU_BLOCK_BUILD)/flow.mk

export DESIGN_NAME     = cfgslice
export DESIGN_NICKNAME = cfgslice
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(ZU_BLOCK_SRC)/cfgslice.v
export SDC_FILE        = $(ZU_SDC)

# Our cell's views: LEF (views/zuloom.lef), Liberty (views/, the flow corner),
# GDS (build/cells/, merged into 6_final.gds).
export ADDITIONAL_LEFS = $(ZU_CELL_LEFS)
export ADDITIONAL_LIBS = $(ZU_CELL_LIBS)
export ADDITIONAL_GDS  = $(ZU_CELL_GDS)
# Synthesis alone reads a copy of our Liberty with tbuf_2's Z as an inout
# (ZU_SYNTH_LIBS, zu::block_synth_lib): Yosys's `check -assert` takes the
# two drivers of a track for conflicting drivers (it ignores three_state).
do-yosys do-yosys-canonicalize: export LIB_FILES = $(PLATFORM_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(ZU_SYNTH_LIBS)

# The final SPEF is extracted with the kit's OpenRCX deck of the flow corner
# (rules.openrcx.sky130A.<nom|max|min>.calibre).  The platform's config.mk,
# read after this file, sets RCX_RULES to its own rcx_patterns.rules:
# `override` keeps ours.  Placement, CTS and routing still estimate with the
# platform's setRC.tcl (per-layer R and C); only the sign-off SPEF counts.
override export RCX_RULES = $(ZU_RCX_RULES)

# Fixed seed; cores from the environment (2 unless NUM_CORES says otherwise).
export OR_SEED   = 1
export NUM_CORES ?= 2

# A small core; the flow's tapcell step places sky130_fd_sc_hd__tapvpwrvgnd_1.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# dont_touch instances: PDN must connect their power, CTS must rewire the
# clock gates' CLK; both hooks pairs run in the same OpenROAD process.
export PRE_PDN_TCL  = $(ZU_BLOCK_SRC)/lift_dont_touch.tcl
export POST_PDN_TCL = $(ZU_BLOCK_SRC)/restore_dont_touch.tcl
export PRE_CTS_TCL  = $(ZU_BLOCK_SRC)/lift_dont_touch.tcl
export POST_CTS_TCL = $(ZU_BLOCK_SRC)/restore_dont_touch.tcl
