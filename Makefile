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
# The dense library: every stick again, drawn by its row template (tech/sky130/stdcell_sd.txt)
# on the minimum rules; a stick states the sizes it takes there (docs/stick-format.md).
SD := rotlay_sd
SD_CELLS := $(CELLS:rotlay_sc__%=$(SD)__%)
SD_GDS := $(SD_CELLS:%=$(BUILD)/cells/%.gds)
SOURCES := $(shell find src -name '*.cpp' -o -name '*.hpp') CMakeLists.txt
MACRO := rotlay_dp8
# the dense macro: the same slice drawn from rotlay_sd (docs/pitch.md)
MACRO_SD := rotlay_dp8_sd
KIT_GDS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
HDLL_GDS := $(firstword $(wildcard $(PDK_ROOT)/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds))
# ngspice's OpenMP threads must not busy-wait when several runs share the cores (see flow/gate)
export OMP_WAIT_POLICY := PASSIVE
comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: all tool cells lef signoff signoff-pairs func liberty validate vs-hd macro macro-signoff equiv \
        macro-func macro-liberty macro-sd xor block mixed macro-use compare reports test unit targets paths release clean
.SECONDEXPANSION:

# Everything, in dependency order (each step uses all cores where it can).
all: tool cells lef signoff func liberty macro macro-signoff equiv macro-func macro-liberty macro-sd xor \
     block mixed macro-use validate vs-hd compare reports

tool: $(ROTLAY)
$(ROTLAY): $(SOURCES)
	@echo "== building rotlay"
	@mkdir -p $(BUILD)
	@cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release -Wno-dev > $(BUILD)/cmake.log 2>&1 || (cat $(BUILD)/cmake.log; false)
	@cmake --build $(BUILD)/cmake -j $(NPROC) > $(BUILD)/build.log 2>&1 || (grep -E -A3 'error' $(BUILD)/build.log; false)
	@grep -E 'warning' $(BUILD)/build.log || true

# One cell per job; each GDS also holds the tap, for the tap-row and array checks.
cells: $(GDS) $(SD_GDS)
$(BUILD)/cells/%.gds: $$(wildcard cells/*/%.stick) $(ROTLAY) $(TECH) $(TAP)
	@mkdir -p $(BUILD)/cells reports/cuts
	@$(ROTLAY) cell $< --with $(TAP) --out $(BUILD)/cells --reports reports/cuts
$(BUILD)/cells/$(SD)__%.gds: $$(wildcard cells/*/rotlay_sc__%.stick) $(ROTLAY) $(TECH) $(TAP)
	@mkdir -p $(BUILD)/cells reports/cuts
	@$(ROTLAY) cell $< --library $(SD) --rules min --with $(TAP) --out $(BUILD)/cells --reports reports/cuts

# The library abstracts (committed; `make test` checks they equal fresh ones). The dense
# library's cells sit on the kit's site (unithd), which its LEF does not define again; its
# obstructions include the cells' mcon cuts, so that ORFS's pin access keeps its own mcon
# clear of them (an access mcon half over a cell's own broke ct.1 in block/mixed).
lef: tool
	@$(ROTLAY) cell $(STICKS) --lef lib/rotlay_sc.lef
	@$(ROTLAY) cell $(STICKS) --library $(SD) --rules min --lef lib/$(SD).lef --lef-obs li1,mcon,met1,met2,met3

signoff: cells
	@flow/signoff_lib --jobs $(NPROC) $(CELLS) $(SD_CELLS)
	@$(MAKE) -s signoff-pairs

# One layout per library in which every cell abuts every other, in both orders, rows
# mirrored; the dense library's cells also abut the kit's cells (flow/kit_neighbours.txt).
KIT_NEIGHBOURS := $(shell grep -v '^\#' flow/kit_neighbours.txt)
signoff-pairs: cells
	@set -o pipefail; flow/signoff $(firstword $(CELLS)) $(BUILD)/cells/$(firstword $(CELLS)).gds --work $(BUILD)/signoff/_pairs \
	  --pairs $(subst $(space),$(comma),$(wordlist 2,999,$(CELLS))) 2>/dev/null | grep pairs
	@set -o pipefail; flow/signoff $(firstword $(SD_CELLS)) $(BUILD)/cells/$(firstword $(SD_CELLS)).gds --work $(BUILD)/signoff/_pairs_sd \
	  --pairs $(subst $(space),$(comma),$(wordlist 2,999,$(SD_CELLS)) $(KIT_NEIGHBOURS)) --kit $(KIT_GDS) 2>/dev/null | grep pairs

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

# The macro: GDS and .mag in build/macro; LEF and structural netlist committed.
macro: $(BUILD)/macro/$(MACRO).gds
$(BUILD)/macro/$(MACRO).gds: macro/slice.txt $(STICKS) $(ROTLAY) $(TECH)
	@$(ROTLAY) assemble macro/slice.txt --out $(BUILD)/macro --lef lib/$(MACRO).lef --verilog macro/$(MACRO).v \
	  --stats $(BUILD)/macro/$(MACRO).stats
	@$(ROTLAY) audit $@ --top $(MACRO) --list > $(BUILD)/macro/$(MACRO).audit

macro-signoff: macro
	@flow/signoff_macro $(MACRO) $(BUILD)/macro/$(MACRO).gds $(BUILD)/macro/$(MACRO).spice
	@/usr/bin/python3 flow/lef_check.py lib/$(MACRO).lef $(BUILD)/macro/$(MACRO).gds

# The dense macro: GDS in build/macro_sd, LEF and structural netlist committed; its sign-off,
# its abstract and its netlist against the behaviour, as the macro's.
macro-sd: $(BUILD)/macro_sd/$(MACRO_SD).gds
$(BUILD)/macro_sd/$(MACRO_SD).gds: macro/slice.txt $(STICKS) $(ROTLAY) $(TECH)
	@$(ROTLAY) assemble macro/slice.txt --library $(SD) --rules min --macro 'rotlay_dp{width}_sd' --out $(BUILD)/macro_sd \
	  --lef lib/$(MACRO_SD).lef --verilog macro/$(MACRO_SD).v --stats $(BUILD)/macro_sd/$(MACRO_SD).stats
	@$(ROTLAY) audit $@ --top $(MACRO_SD) --list > $(BUILD)/macro_sd/$(MACRO_SD).audit
	@flow/signoff_macro $(MACRO_SD) $@ $(BUILD)/macro_sd/$(MACRO_SD).spice --work $(BUILD)/signoff/$(MACRO_SD) || (rm -f $@; false)
	@/usr/bin/python3 flow/lef_check.py lib/$(MACRO_SD).lef $@ || (rm -f $@; false)
	@mkdir -p $(BUILD)/equiv
	@iverilog -g2012 -DDUT=$(MACRO_SD) -o $(BUILD)/equiv/tb_sd macro/tb_equiv.v macro/$(MACRO_SD).v macro/rotlay_dp_behav.v $(wildcard cells/*/*.v) 2>&1 | grep -v 'Choosing typ' || true
	@vvp -n $(BUILD)/equiv/tb_sd | grep 'checks' | sed 's/^/equiv $(MACRO_SD): /'
	@vvp -n $(BUILD)/equiv/tb_sd | grep -q ', 0 mismatches' || (rm -f $@; false)

# The structural netlist against the behavioural model, in Icarus.
equiv: macro
	@mkdir -p $(BUILD)/equiv
	@iverilog -g2012 -o $(BUILD)/equiv/tb macro/tb_equiv.v macro/$(MACRO).v macro/rotlay_dp_behav.v $(wildcard cells/*/*.v) 2>&1 | grep -v 'Choosing typ' || true
	@vvp -n $(BUILD)/equiv/tb | grep 'checks' | sed 's/^/equiv: /'
	@vvp -n $(BUILD)/equiv/tb | grep -q ', 0 mismatches'

# The extracted macro in ngspice (function at its corners, tech/sky130/corners.txt), and its timing model.
macro-func: macro
	@mkdir -p $(BUILD)/macro_func
	@set -o pipefail; macro/func/check --corner all | tee $(BUILD)/macro_func/check.log
	@grep -E '^(PASS|FAIL)' $(BUILD)/macro_func/check.log > $(BUILD)/macro_func/summary.txt
macro-liberty: macro
	@$(MAKE) -s -C macro/char lib JOBS=$(NPROC)

# A routed block of every row cell (reports/block.md); the macro placed as a hard macro
# in an ORFS block (reports/macro-use.md); the comparison with Yosys + ORFS on hd.
block: cells liberty
	@block/run --jobs $(NPROC)
# The dense cells beside the kit's in the rows of an ORFS block (reports/mixed.md).
mixed: cells liberty
	@block/mixed/run
macro-use: macro macro-liberty
	@macro/use/run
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
	@python3 flow/report_macro.py $(MACRO) > reports/macro.md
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
