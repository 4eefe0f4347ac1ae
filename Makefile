# Rotlay: `make` builds the tool, generates and signs off every cell and the macro, and
# writes the reports; `make test` is the sign-off gate that CI runs (.ci/run).
SHELL := /bin/bash
NPROC ?= $(shell nproc)
BUILD := build
ROTLAY := $(BUILD)/cmake/rotlay
# what rotlay reads (the corner table is not layout: a corner edit rebuilds no cell)
TECH := $(filter-out tech/sky130/corners.txt,$(wildcard tech/sky130/*.txt))
STICKS := $(sort $(wildcard cells/*/*.stick))
CELLS := $(basename $(notdir $(STICKS)))
TAP := cells/tap/rotlay_sc__tap_1.stick
GDS := $(CELLS:%=$(BUILD)/cells/%.gds)
SOURCES := $(shell find src -name '*.cpp' -o -name '*.hpp') CMakeLists.txt
# The macro widths: rotlay_dp<W> for each, built, signed off, characterised and used in a
# block (flow/gate reads this list through `make -s widths`).
WIDTHS := 8 16 32
MACROS := $(WIDTHS:%=rotlay_dp%)
MACRO := rotlay_dp8
KIT_GDS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
HDLL_GDS := $(firstword $(wildcard $(PDK_ROOT)/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds))
# ngspice's OpenMP threads must not busy-wait when several runs share the cores (see flow/gate)
export OMP_WAIT_POLICY := PASSIVE
comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: all tool cells lef signoff signoff-pairs func liberty validate vs-hd macro macro-signoff equiv \
        macro-func macro-liberty xor block macro-use compare reports test unit targets paths release clean widths
.SECONDEXPANSION:

# Everything, in dependency order (each step uses all cores where it can).
all: tool cells lef signoff func liberty macro macro-signoff equiv macro-func macro-liberty xor \
     block macro-use validate vs-hd compare reports

tool: $(ROTLAY)
$(ROTLAY): $(SOURCES)
	@echo "== building rotlay"
	@mkdir -p $(BUILD)
	@cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release -Wno-dev > $(BUILD)/cmake.log 2>&1 || (cat $(BUILD)/cmake.log; false)
	@cmake --build $(BUILD)/cmake -j $(NPROC) > $(BUILD)/build.log 2>&1 || (grep -E -A3 'error' $(BUILD)/build.log; false)
	@grep -E 'warning' $(BUILD)/build.log || true

# One cell per job; each GDS also holds the tap, for the tap-row and array checks.
cells: $(GDS)
$(BUILD)/cells/%.gds: $$(wildcard cells/*/%.stick) $(ROTLAY) $(TECH) $(TAP)
	@mkdir -p $(BUILD)/cells reports/cuts
	@$(ROTLAY) cell $< --with $(TAP) --out $(BUILD)/cells --reports reports/cuts

# The library abstract (committed; `make test` checks it equals a fresh one).
lef: tool
	@$(ROTLAY) cell $(STICKS) --lef lib/rotlay_sc.lef

signoff: cells
	@flow/signoff_lib --jobs $(NPROC) $(CELLS)
	@$(MAKE) -s signoff-pairs

# One layout in which every cell abuts every other, in both orders, rows mirrored.
signoff-pairs: cells
	@set -o pipefail; flow/signoff $(firstword $(CELLS)) $(BUILD)/cells/$(firstword $(CELLS)).gds --work $(BUILD)/signoff/_pairs \
	  --pairs $(subst $(space),$(comma),$(wordlist 2,999,$(CELLS))) 2>/dev/null | grep pairs

func: cells
	@flow/func/check_all --jobs $(NPROC)

# Liberty of every cell at every Liberty corner of tech/sky130/corners.txt (committed in lib/).
liberty: cells
	@$(MAKE) -s -C char lib JOBS=$(NPROC)

# Our benches on kit cells against the kit's own Liberty; each leaf beside its nearest hd cell.
validate: tool
	@$(MAKE) -s -C char validate JOBS=$(NPROC)
vs-hd: cells liberty
	@$(MAKE) -s -C char vs_hd JOBS=$(NPROC)

# The macros: GDS and .mag in build/macro; LEF and structural netlist committed, per width.
macro: $(MACROS:%=$(BUILD)/macro/%.gds)
$(BUILD)/macro/rotlay_dp%.gds: macro/slice.txt $(STICKS) $(ROTLAY) $(TECH)
	@$(ROTLAY) assemble macro/slice.txt --width $* --out $(BUILD)/macro --lef lib/rotlay_dp$*.lef --verilog macro/rotlay_dp$*.v \
	  --stats $(BUILD)/macro/rotlay_dp$*.stats
	@$(ROTLAY) audit $@ --top rotlay_dp$* --list --fits > $(BUILD)/macro/rotlay_dp$*.audit

widths:
	@echo $(WIDTHS)

macro-signoff: macro
	@for m in $(MACROS); do flow/signoff_macro $$m $(BUILD)/macro/$$m.gds $(BUILD)/macro/$$m.spice || exit 1; \
	  /usr/bin/python3 flow/lef_check.py lib/$$m.lef $(BUILD)/macro/$$m.gds || exit 1; done

# The structural netlists against the behavioural model, in Icarus.
equiv: macro
	@mkdir -p $(BUILD)/equiv
	@for w in $(WIDTHS); do \
	  iverilog -g2012 -DWIDTH=$$w -DDUT=rotlay_dp$$w -o $(BUILD)/equiv/tb$$w macro/tb_equiv.v macro/rotlay_dp$$w.v macro/rotlay_dp_behav.v \
	    $(wildcard cells/*/*.v) 2>&1 | grep -v 'Choosing typ'; \
	  vvp -n $(BUILD)/equiv/tb$$w > $(BUILD)/equiv/tb$$w.log; sed 's/^/equiv rotlay_dp'$$w': /' $(BUILD)/equiv/tb$$w.log | grep checks; \
	  grep -q ', 0 mismatches' $(BUILD)/equiv/tb$$w.log || exit 1; done

# The extracted macros in ngspice (function at their corners, tech/sky130/corners.txt), and their timing models.
macro-func: macro
	@mkdir -p $(BUILD)/macro_func
	@set -o pipefail; for w in $(WIDTHS); do macro/func/check --width $$w --corner all || exit 1; done | tee $(BUILD)/macro_func/check.log
	@grep -E '^(PASS|FAIL)' $(BUILD)/macro_func/check.log > $(BUILD)/macro_func/summary.txt
macro-liberty: macro
	@$(MAKE) -s -C macro/char lib JOBS=$(NPROC) WIDTHS="$(WIDTHS)"

# A routed block of every row cell (reports/block.md); the macro placed as a hard macro
# in an ORFS block (reports/macro-use-dp<W>.md); the comparison with Yosys + ORFS on hd.
block: cells liberty
	@block/run --jobs $(NPROC)
macro-use: macro macro-liberty
	@for w in $(WIDTHS); do macro/use/run --width $$w || exit 1; done
compare: tool
	@$(MAKE) -s -C compare report NUM_CORES=$(NPROC)

xor: cells
	@/usr/bin/python3 flow/klayout/xor_kit.py $(BUILD)/cells $(KIT_GDS) $(HDLL_GDS) --report reports/xor.md | tail -1

reports: cells macro signoff func macro-signoff macro-func
	@/usr/bin/python3 flow/report_cuts.py reports/cuts > reports/cuts.md
	@python3 flow/report_leaves.py $(BUILD) > reports/leaves.md
	@mkdir -p reports/img
	@klayout -zz -r flow/klayout/render.py -rd gds=$(BUILD)/macro/$(MACRO).gds -rd cell=$(MACRO) -rd png=reports/img/$(MACRO).png -rd width=1000 > /dev/null
	@klayout -zz -r flow/klayout/render.py -rd gds=$(BUILD)/macro/$(MACRO).gds -rd cell=$(MACRO) -rd png=reports/img/$(MACRO)_slice.png -rd width=1400 -rd box=0,12.24,38.64,16.83 > /dev/null
	@python3 flow/report_macro.py $(MACROS) > reports/macro.md
	@echo "reports written"

unit: tool
	@cd $(BUILD)/cmake && ctest --output-on-failure -j $(NPROC)

test: tool
	@flow/gate --jobs $(NPROC)

# The unmet list: every promised figure of targets.txt read from the reports (flow/targets.py);
# unmet rows are printed, not an error.  `make release VERSION=x.y` tags only when none is left.
targets:
	@/usr/bin/python3 flow/targets.py

# No machine path (the build machine's absolute paths) in any committed text file.
paths:
	@/usr/bin/python3 flow/check_paths.py

release:
	@/usr/bin/python3 flow/targets.py --require-met || { echo "release: refused while targets are unmet (make targets)"; exit 1; }
	@[ -n "$(VERSION)" ] || { echo "release: give VERSION=x.y"; exit 2; }
	@git diff --quiet HEAD || { echo "release: uncommitted changes"; exit 1; }
	@git tag -a "v$(VERSION)" -m "rotlay $(VERSION): every target of targets.txt met"
	@echo "release: tagged v$(VERSION)"

clean:
	rm -rf $(BUILD)
