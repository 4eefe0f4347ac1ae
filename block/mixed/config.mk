# ORFS design config of rotlay_mix: rotlay_blk (block/rtl) with its hand-written port Q in
# rotlay_sd cells and its port P and arbiter synthesised by ORFS onto sky130_fd_sc_hd, so
# that kit cells and dense cells share the rows (block/mixed/run passes ROTLAY_ROOT,
# ROTLAY_MIX_RTL, ROTLAY_MIX_NETLIST, ROTLAY_SD_GDS). Platform sky130hd from $(FLOW_HOME) as it is.
export DESIGN_NAME = rotlay_mix
export DESIGN_NICKNAME = rotlay_mix
export PLATFORM = sky130hd

export VERILOG_FILES = $(ROTLAY_MIX_RTL)/rotlay_mix.v $(ROTLAY_MIX_RTL)/rotlay_mix_q.v
export SDC_FILE = $(ROTLAY_ROOT)/block/mixed/constraint.sdc

# Our dense library beside the kit's (ORFS's conventions for added standard cells): its
# LEF (on the kit's site unithd), its Liberty at the impl corner of tech/sky130/corners.txt
# (the corner of the platform's hd Liberty), its cells' layout for the final merge.
ROTLAY_IMPL := $(shell /usr/bin/python3 $(ROTLAY_ROOT)/flow/corners.py one impl)
ifeq ($(ROTLAY_IMPL),)
$(error tech/sky130/corners.txt: no impl corner, see the message above)
endif
export ADDITIONAL_LEFS = $(ROTLAY_ROOT)/lib/rotlay_sd.lef
export ADDITIONAL_LIBS = $(ROTLAY_ROOT)/lib/rotlay_sd__$(ROTLAY_IMPL).lib
export ADDITIONAL_GDS  = $(ROTLAY_SD_GDS)

# The gate-level netlist from block/mixed/scripts/synth.tcl (ORFS's synthesis refuses the
# bus's several tri-state drivers in its final `check -assert`); ORFS takes it from there.
export SYNTH_NETLIST_FILES = $(ROTLAY_MIX_NETLIST)
export PRE_FLOORPLAN_TCL = $(ROTLAY_ROOT)/block/mixed/scripts/keep_cells.tcl

# Floorplan: a fixed die wide enough for the platform's met4 straps (22 rows of 128 sites).
export DIE_AREA  = 0 0 70 70.72
export CORE_AREA = 5.52 5.44 64.40 65.28
export PLACE_DENSITY ?= 0.55
export OR_SEED ?= 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
