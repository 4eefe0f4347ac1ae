# ORFS design config of rotlay_dprf8's baseline (compare/dprf/Makefile passes ROTLAY_CMP_DIR
# and ROTLAY_DPRF_DIR). As compare/orfs/config.mk (tri-state hook, macro-like power, no
# port buffers: compare's nobuf baseline), with a real clock on CLK.
export DESIGN_NAME = rotlay_dprf8
export DESIGN_NICKNAME = rotlay_dprf8
export PLATFORM = sky130hd
export VERILOG_FILES = $(ROTLAY_DPRF_DIR)/rotlay_dprf_cmp.v
export SDC_FILE = $(ROTLAY_DPRF_DIR)/constraint.sdc
export SYNTH_CANONICALIZE_TCL = $(ROTLAY_CMP_DIR)/orfs/canonicalize.tcl
export PDN_TCL = $(ROTLAY_CMP_DIR)/orfs/pdn.tcl
export CORE_UTILIZATION ?= 50
export CORE_MARGIN ?= 2
export PLACE_DENSITY ?= 0.65
export DONT_BUFFER_PORTS ?= 1
export OR_SEED ?= 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
