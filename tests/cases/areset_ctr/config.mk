# ORFS design config of areset_ctr (tests/cases/areset_ctr) on our dense library alone, the
# platform rotlay_sd of block/gcd/platform.  From the run (block/gcd/run --design): ROTLAY_ROOT,
# ROTLAY_SD_GDS.
export DESIGN_NAME = areset_ctr
export DESIGN_NICKNAME = areset_ctr
export PLATFORM = rotlay_sd
export PLATFORM_DIR = $(ROTLAY_ROOT)/block/gcd/platform
export VERILOG_FILES = $(ROTLAY_ROOT)/tests/cases/areset_ctr/areset_ctr.v
export SDC_FILE = $(ROTLAY_ROOT)/tests/cases/areset_ctr/constraint.sdc
export CORE_UTILIZATION = 40
export EQUIVALENCE_CHECK = 0
export REMOVE_CELLS_FOR_EQY = rotlay_sd__tap*
