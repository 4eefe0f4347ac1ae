# rotlay_use: rotlay_dp8 placed as a hard macro by ORFS (sky130hd) and signed off.
#   make -C macro/use        the flow (macro/use/run): reports/macro-use.md, reports/img/macro-use.png
# Outputs in build/macro_use/ (never committed).  The gate (flow/gate) runs it with its
# report kept in build/, and flow/damages feeds damaged abstracts to scripts/abstract_check.py.
.PHONY: all
all:
	@./run
