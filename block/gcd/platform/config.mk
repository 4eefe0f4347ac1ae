# ORFS platform "rotlay_sd": our dense library alone in the kit's 2.72 um rows (site unithd).
# A design selects it with PLATFORM = rotlay_sd and PLATFORM_DIR = <repo>/block/gcd/platform
# (block/gcd/config.mk).  No kit standard cell enters: the cell LEF, the only Liberty and the
# cell GDS are ours; the kit's technology LEF, track grid, PDN, global-route layer setup, RC
# data and KLayout tech are used where they lie in the sky130hd platform, as the dense row is
# the kit's row (tech/sky130/stdcell_sd.txt, checked by flow/kit_row.py).
#
# From the run (block/gcd/run): ROTLAY_ROOT (the repository), ROTLAY_SD_GDS (one GDS of the
# dense cells, block/mixed/scripts/lib_gds.py).  The cell of every role (tap, end cap, fill,
# tie, buffers, clock buffers, dont_use) is read from the LEF and Liberty by cells.py, so that
# a cell the library does not have yet is never named.
ROTLAY_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../../..)
ROTLAY_PY := /usr/bin/python3
HD_PLATFORM := $(FLOW_HOME)/platforms/sky130hd
ROTLAY_IMPL := $(shell $(ROTLAY_PY) $(ROTLAY_ROOT)/flow/corners.py one impl)
ifeq ($(ROTLAY_IMPL),)
$(error tech/sky130/corners.txt: no impl corner, see the message above)
endif

export PROCESS = 130

# ---- technology and library ------------------------------------------------------------
export TECH_LEF = $(HD_PLATFORM)/lef/sky130_fd_sc_hd.tlef
export SC_LEF = $(ROTLAY_ROOT)/lib/rotlay_sd.lef
export LIB_FILES = $(ROTLAY_ROOT)/lib/rotlay_sd__$(ROTLAY_IMPL).lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(ROTLAY_SD_GDS) $(ADDITIONAL_GDS)

# the cell of each role (cells.py), read once; a role without a cell stops here with cells.py's
# message (simple variables: ORFS expands every variable when it logs them)
ROTLAY_ROLES := dont_use fill tie_hi tie_lo min_buf abc_driver tap endcap cts_buf
$(foreach r,$(ROTLAY_ROLES),$(eval ROTLAY_ROLE_$(r) := $(shell $(ROTLAY_PY) $(ROTLAY_ROOT)/block/gcd/platform/cells.py \
    $(ROTLAY_ROOT)/lib/rotlay_sd.lef $(ROTLAY_ROOT)/lib/rotlay_sd__$(ROTLAY_IMPL).lib $(r))))
$(foreach r,$(ROTLAY_ROLES),$(if $(ROTLAY_ROLE_$(r)),,$(error platform rotlay_sd: no cell for $(r))))
export DONT_USE_CELLS += $(ROTLAY_ROLE_dont_use)
export FILL_CELLS ?= $(ROTLAY_ROLE_fill)

# ---- Yosys -------------------------------------------------------------------------------
export TIEHI_CELL_AND_PORT = $(ROTLAY_ROLE_tie_hi)
export TIELO_CELL_AND_PORT = $(ROTLAY_ROLE_tie_lo)
export MIN_BUF_CELL_AND_PORTS = $(ROTLAY_ROLE_min_buf)
export ABC_DRIVER_CELL = $(ROTLAY_ROLE_abc_driver)
# the sky130hd platform's load (fF) for abc
export ABC_LOAD_IN_FF = 5
# no latch, clock-gate or adder map: the library has no cell for them yet (block/gcd/README.md)
export ADDER_MAP_FILE ?=

# ---- sizing --------------------------------------------------------------------------------
export MATCH_CELL_FOOTPRINT = 1

# ---- floorplan: the kit's site, tracks and PDN; our tap and end cap ------------------------
export PLACE_SITE = unithd
export MAKE_TRACKS = $(HD_PLATFORM)/make_tracks.tcl
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(HD_PLATFORM)/pdn.tcl
export TAP_CELL_NAME = $(ROTLAY_ROLE_tap)
export ENDCAP_CELL_NAME = $(ROTLAY_ROLE_endcap)
export TAPCELL_TCL ?= $(ROTLAY_ROOT)/block/gcd/platform/tapcell.tcl
export MACRO_PLACE_HALO ?= 40 40

# ---- place, CTS, route -------------------------------------------------------------------
export PLACE_DENSITY ?= 0.60
export CTS_BUF_LIST ?= $(ROTLAY_ROLE_cts_buf)
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(HD_PLATFORM)/fastroute.tcl
export RCX_RULES = $(HD_PLATFORM)/rcx_patterns.rules

# ---- final merge -------------------------------------------------------------------------
export KLAYOUT_TECH_FILE = $(HD_PLATFORM)/sky130hd.lyt
export FILL_CONFIG = $(HD_PLATFORM)/fill.json

# IR-drop analysis as the sky130hd platform has it
export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
