# ORFS design config of gcd on our dense library alone: ORFS's own gcd (its RTL and its
# sky130hd design settings, read where they lie under $(FLOW_HOME)/designs) in the platform
# rotlay_sd of block/gcd/platform.  Only the platform changes; the constraint stays the
# sky130hd one unless the run gives SDC_FILE (block/gcd/run: the period search's copy of it
# with another clk_period).  From the run: ROTLAY_ROOT, ROTLAY_SD_GDS.
include $(FLOW_HOME)/designs/sky130hd/gcd/config.mk

export PLATFORM = rotlay_sd
export PLATFORM_DIR = $(ROTLAY_ROOT)/block/gcd/platform
export SDC_FILE = $(FLOW_HOME)/designs/sky130hd/gcd/constraint.sdc
# the stock config's names of the kit's tap for equivalence checks (off in both runs)
export REMOVE_CELLS_FOR_EQY = rotlay_sd__tap*
