# ORFS design config of rotlay_use (macro/use/run passes ROTLAY_ROOT, ROTLAY_W, ROTLAY_MACRO_LEF,
# ROTLAY_MACRO_GDS).  Platform sky130hd from $(FLOW_HOME) as it is, with its own pdn.tcl
# (the stock macro grid connects the macro's met4 straps to the met5 stripes).
export DESIGN_NAME = rotlay_use
export DESIGN_NICKNAME = rotlay_use
export PLATFORM = sky130hd

export ROTLAY_W ?= 8
export VERILOG_FILES = $(ROTLAY_ROOT)/macro/use/rtl/rotlay_use.v
export VERILOG_DEFINES = -D ROTLAY_W=$(ROTLAY_W) -D ROTLAY_DP=rotlay_dp$(ROTLAY_W)
export SDC_FILE = $(ROTLAY_ROOT)/macro/use/orfs/constraint.sdc

# The hard macro: abstract (committed LEF), timing (committed Liberty of the impl corner of
# tech/sky130/corners.txt, the corner of the platform's hd Liberty) and layout.
ROTLAY_IMPL := $(shell /usr/bin/python3 $(ROTLAY_ROOT)/flow/corners.py one impl)
ifeq ($(ROTLAY_IMPL),)
$(error tech/sky130/corners.txt: no impl corner, see the message above)
endif
export ADDITIONAL_LEFS = $(ROTLAY_MACRO_LEF)
export ADDITIONAL_LIBS = $(ROTLAY_ROOT)/lib/rotlay_dp$(ROTLAY_W)__$(ROTLAY_IMPL).lib
export ADDITIONAL_GDS  = $(ROTLAY_MACRO_GDS)

# Floorplan: fixed die, the macro at a fixed place (macro_place.tcl) with a 5 um halo. The
# die is 150 um wide and grows with the macro's height (ROTLAY_USE_ROWS rows of 2.72 um in
# the core: 40 for dp8, run passes more for the wider macros).
ROTLAY_USE_ROWS ?= 40
ROTLAY_USE_H := $(shell awk 'BEGIN { printf "%.2f", 5.44 + $(ROTLAY_USE_ROWS) * 2.72 }')
export DIE_AREA  = 0 0 150 $(shell awk 'BEGIN { printf "%.2f", $(ROTLAY_USE_H) + 5.76 }')
export CORE_AREA = 5.52 5.44 144.44 $(ROTLAY_USE_H)
export MACRO_PLACEMENT_TCL = $(ROTLAY_ROOT)/macro/use/orfs/macro_place.tcl
export MACRO_PLACE_HALO = 5 5
export PLACE_DENSITY ?= 0.45
export OR_SEED ?= 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
