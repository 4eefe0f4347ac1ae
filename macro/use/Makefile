# rotlay_use: rotlay_dp<W> placed as a hard macro by ORFS (sky130hd) and signed off.
#   make -C macro/use [W=8]  the flow (macro/use/run --width W): reports/macro-use-dp<W>.md,
#                            reports/img/macro-use-dp<W>.png
# Outputs in build/macro_use/ (never committed).  The gate (flow/gate) runs it with its
# report kept in build/, and flow/damages feeds damaged abstracts to scripts/abstract_check.py.
.PHONY: all
all:
	@./run --width $(or $(W),8)
