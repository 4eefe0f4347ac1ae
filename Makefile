# Rotlay: `make` builds the tool, generates and signs off every cell and the macro, and
# writes the reports; `make test` is the sign-off gate that CI runs (.ci/run).
#
# `make` runs its independent steps in parallel: -j$(NPROC) unless given -jN (then NPROC = N).
# Every step has a real output or a stamp under build/stamp/ with its real inputs, so a
# second `make` does nothing that is up to date.  Programs that the steps' own pools start
# (ngspice, magic, klayout) wait for a job slot of this make (flow/jobslot), so that at most
# NPROC of them run at once.  flow/make_times times every step of a fresh clone's `make`
# (reports/make-times.md).
SHELL := /bin/bash
comma := ,
empty :=
space := $(empty) $(empty)
NPROC ?= $(shell nproc)
MAKE_J := $(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS)))
ifeq ($(MAKE_J),)
MAKEFLAGS += -j$(NPROC)
else
NPROC := $(MAKE_J)
endif
BUILD := build
STAMP := $(BUILD)/stamp
ROTLAY := $(BUILD)/cmake/rotlay
PY := /usr/bin/python3
# what rotlay reads (the corner table is not layout: a corner edit rebuilds no cell)
TECH := $(filter-out tech/sky130/corners.txt,$(wildcard tech/sky130/*.txt))
CORNERS_TXT := tech/sky130/corners.txt flow/corners.py
STICKS := $(sort $(wildcard cells/*/*.stick))
CELLS := $(basename $(notdir $(STICKS)))
TAP := cells/tap/rotlay_sc__tap_1.stick
GDS := $(CELLS:%=$(BUILD)/cells/%.gds)
# The dense library: every stick again, drawn by its row template (tech/sky130/stdcell_sd.txt)
# on the minimum rules; a stick states the sizes it takes there (docs/stick-format.md).
SD := rotlay_sd
SD_CELLS := $(CELLS:rotlay_sc__%=$(SD)__%)
SD_GDS := $(SD_CELLS:%=$(BUILD)/cells/%.gds)
ALL_CELLS := $(CELLS) $(SD_CELLS)
SOURCES := $(shell find src -name '*.cpp' -o -name '*.hpp') CMakeLists.txt
# The macro widths: rotlay_dp<W> for each, built, signed off and simulated (flow/gate reads
# this list through `make -s widths`).
WIDTHS := 8 16 32
MACROS := $(WIDTHS:%=rotlay_dp%)
# The widths whose timing model (macro/char) is made and used as a hard macro in an ORFS block
# (macro/use): the macro characteriser (a simulation per arc and table point on the extracted
# macro) took 4230 s of CPU at 8 bits and about 6.5 h of CPU at 16 (68 min on six cores of a
# shared machine); 32 bits, about twice that again, waits (targets.txt row dp32-liberty).
MACRO_LIB_WIDTHS := 8 16
MACRO_GDS_ALL := $(MACROS:%=$(BUILD)/macro/%.gds)
# the first width's macro: the pictures of reports/macro.md
MACRO := rotlay_dp8
MACRO_GDS := $(BUILD)/macro/$(MACRO).gds
# the dense macro: the same slice drawn from rotlay_sd (docs/pitch.md)
MACRO_SD := rotlay_dp8_sd
MACRO_SD_GDS := $(BUILD)/macro_sd/$(MACRO_SD).gds
# rotlay_dprf<W> (issue 19): the datapath and a register file of 8 words on its bus, from
# macro/slice_dprf.txt; its GDS in build/dprf (not build/macro: rotlay_dp% would match it).
DPRF_WIDTHS := 8 16 32
DPRF := $(DPRF_WIDTHS:%=rotlay_dprf%)
DPRF_SLICE := macro/slice_dprf.txt
KIT_GDS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
HDLL_GDS := $(firstword $(wildcard $(PDK_ROOT)/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds))
# Liberty files, one per corner of tech/sky130/corners.txt with the use liberty / macro-liberty
LIB_CORNERS := $(shell $(PY) flow/corners.py list --use liberty || echo __bad__)
MLIB_CORNERS := $(shell $(PY) flow/corners.py list --use macro-liberty || echo __bad__)
ifneq ($(filter __bad__,$(LIB_CORNERS) $(MLIB_CORNERS)),)
$(error tech/sky130/corners.txt is bad, see the message above)
endif
LIBERTY := $(LIB_CORNERS:%=lib/rotlay_sc__%.lib) $(LIB_CORNERS:%=lib/$(SD)__%.lib)
MACRO_LIBERTY := $(foreach w,$(MACRO_LIB_WIDTHS),$(MLIB_CORNERS:%=lib/rotlay_dp$(w)__%.lib))
# the Liberty files of one width, made together (grouped target): $(1) = the width
define MACRO_LIB_RULE
$(MLIB_CORNERS:%=lib/rotlay_dp$(1)__%.lib): STEP = macro-liberty
$(MLIB_CORNERS:%=lib/rotlay_dp$(1)__%.lib) &: $(BUILD)/macro/rotlay_dp$(1)_rc.spice lib/rotlay_dp$(1).lef macro/char/mchar.py char/rchar/corners.py \
                                            $(MACRO_TOOLS) $(CORNERS_TXT) | $(SLOT_WRAPPERS)
	@$(PY) macro/char/mchar.py lib --width $(1) --jobs $(NPROC) --netlist $$< || $$(call AGAIN,$(MLIB_CORNERS:%=lib/rotlay_dp$(1)__%.lib))
	@touch $(MLIB_CORNERS:%=lib/rotlay_dp$(1)__%.lib)
endef
# the scripts each step runs (a change re-runs the step)
EXTRACT_TOOLS := flow/extract_rc flow/detheap.c flow/canon_spice.py flow/magic/extract_rc.tcl flow/rc_conserve.py flow/rc_nets.py flow/cap_check.py
SIGNOFF_TOOLS := flow/signoff flow/cdl2spice.py flow/lvs_check.py flow/magic/signoff.tcl flow/klayout/arrays.py flow/klayout/lyrdb_count.py
MODEL_TOOLS := flow/spice_models.py flow/modeltrim.py
FUNC_TOOLS := $(wildcard flow/func/*) $(EXTRACT_TOOLS) $(MODEL_TOOLS) $(CORNERS_TXT)
CHAR_TOOLS := $(shell find char -type f -name '*.py') char/Makefile $(EXTRACT_TOOLS) $(MODEL_TOOLS) $(CORNERS_TXT)
# what the Liberty is made with (char/charlib.py and rchar; the checks beside it, check_resim,
# points, damage, lib_diff, make no table)
LIB_TOOLS := char/charlib.py char/cellcfg.py $(wildcard char/rchar/*.py) char/Makefile $(EXTRACT_TOOLS) $(MODEL_TOOLS) $(CORNERS_TXT)
MACRO_TOOLS := $(wildcard macro/func/*.py macro/func/check)
CELL_MODELS := $(wildcard cells/*/*.v)
CELL_CDL := $(wildcard cells/*/*.cdl)
# ngspice's OpenMP threads must not busy-wait when several runs share the cores (see flow/gate)
export OMP_WAIT_POLICY := PASSIVE
# the job-slot wrappers (flow/jobslot) come first on PATH for every recipe but the gate's
SLOTS := $(BUILD)/slots
SLOT_PROGRAMS := ngspice magic klayout
PATH_NO_SLOTS := $(subst $(space),:,$(filter-out $(abspath $(SLOTS)),$(subst :, ,$(PATH))))
export PATH := $(abspath $(SLOTS)):$(PATH_NO_SLOTS)
# flow/make_times gives STEP_TIMES=FILE: every recipe line then runs under flow/step_time,
# which appends "step target start end status" to FILE (a rule's step: its STEP variable)
SHELL = $(if $(STEP_TIMES),$(CURDIR)/flow/step_time $(STEP_TIMES) $(or $(STEP),other) [$@] )/bin/bash
# A step that fails keeps what it wrote (a report says what failed), dated 1970, so that the
# next make runs it again (a failed recipe must not leave a target newer than its inputs).
AGAIN = { touch -d @0 $(1) 2>/dev/null; exit 1; }

.PHONY: all tool cells lef signoff signoff-pairs func liberty validate vs-hd macro macro-signoff equiv \
        macro-func macro-liberty macro-sd dprf dprf-build dprf-signoff dprf-equiv dprf-widths dprf-func compare-dprf \
        xor block mixed gcd macro-use compare compare-orfs reports test unit targets paths release clean widths \
        macro-lib-widths
.SECONDEXPANSION:

# Everything.  Listed longest chain first: make starts ready steps in this order.
all: compare-orfs tool validate cells lef signoff func liberty macro macro-signoff equiv macro-func \
     macro-liberty macro-sd dprf dprf-func xor block mixed gcd macro-use vs-hd compare compare-dprf reports

$(SLOTS)/%: STEP = slots
$(SLOTS)/%: flow/jobslot
	@mkdir -p $(@D)
	@real=$$(PATH='$(PATH_NO_SLOTS)' command -v $*) || { echo "no $* on PATH"; exit 1; }; \
	  printf '#!/bin/sh\n# made by the top Makefile: %s in a job slot of make (flow/jobslot)\nexec %s %s %s "$$@"\n' \
	    "$*" "$(PY)" "$(CURDIR)/flow/jobslot" "$$real" > $@; chmod +x $@
SLOT_WRAPPERS := $(SLOT_PROGRAMS:%=$(SLOTS)/%)

# Under a jobserver the compiler jobs take its slots (no -j: cmake's make joins it).
tool: $(ROTLAY)
$(ROTLAY): STEP = tool
$(ROTLAY): $(SOURCES)
	@echo "== building rotlay"
	@mkdir -p $(BUILD)
	@cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release -Wno-dev > $(BUILD)/cmake.log 2>&1 || (cat $(BUILD)/cmake.log; false)
	@cmake --build $(BUILD)/cmake $(if $(filter --jobserver%,$(MAKEFLAGS)),,-j $(NPROC)) > $(BUILD)/build.log 2>&1 || (grep -E -A3 'error' $(BUILD)/build.log; false)
	@grep -E 'warning' $(BUILD)/build.log || true
	@touch $@

# One cell per job; each GDS also holds the tap, for the tap-row and array checks.
cells: $(GDS) $(SD_GDS)
$(BUILD)/cells/%.gds: STEP = cells
$(BUILD)/cells/%.gds: $$(wildcard cells/*/%.stick) $(ROTLAY) $(TECH) $(TAP)
	@mkdir -p $(BUILD)/cells reports/cuts
	@$(ROTLAY) cell $< --with $(TAP) --out $(BUILD)/cells --reports reports/cuts
$(BUILD)/cells/$(SD)__%.gds: STEP = cells
$(BUILD)/cells/$(SD)__%.gds: $$(wildcard cells/*/rotlay_sc__%.stick) $(ROTLAY) $(TECH) $(TAP)
	@mkdir -p $(BUILD)/cells reports/cuts
	@$(ROTLAY) cell $< --library $(SD) --rules min --with $(TAP) --out $(BUILD)/cells --reports reports/cuts

# The library abstracts (committed; `make test` checks they equal fresh ones). The dense
# library's cells sit on the kit's site (unithd), which its LEF does not define again. Both
# list the cells' mcon cuts as obstructions, so that ORFS's pin access keeps its own mcon clear
# of them (an access mcon half over a cell's own broke ct.1 in block/mixed; one 0.06 um from
# nor3_1's broke mcon.2 in block/).
lef: lib/rotlay_sc.lef lib/$(SD).lef
lib/rotlay_sc.lef: STEP = lef
lib/rotlay_sc.lef: $(STICKS) $(ROTLAY) $(TECH)
	@$(ROTLAY) cell $(STICKS) --lef $@ --lef-obs li1,mcon,met1,met2,met3
lib/$(SD).lef: STEP = lef
lib/$(SD).lef: $(STICKS) $(ROTLAY) $(TECH)
	@$(ROTLAY) cell $(STICKS) --library $(SD) --rules min --lef $@ --lef-obs li1,mcon,met1,met2,met3

# Sign-off of each cell (flow/signoff: arrays, Magic and KLayout DRC, LVS), one job a cell,
# then one layout per library in which every cell abuts every other, in both orders, rows
# mirrored; the dense library's cells also abut the kit's cells (flow/kit_neighbours.txt).
signoff: $(ALL_CELLS:%=$(STAMP)/signoff/%) $(STAMP)/signoff-pairs $(STAMP)/signoff-pairs-sd
signoff-pairs: $(STAMP)/signoff-pairs $(STAMP)/signoff-pairs-sd
KIT_NEIGHBOURS := $(shell grep -v '^\#' flow/kit_neighbours.txt)
$(STAMP)/signoff/%: STEP = signoff
$(STAMP)/signoff/%: $(BUILD)/cells/%.gds $$(wildcard cells/*/%.cdl) $(BUILD)/cells/rotlay_sc__tap_1.gds \
                    $(BUILD)/cells/$(SD)__tap_1.gds \
                    $(SIGNOFF_TOOLS) | $(SLOT_WRAPPERS)
	@mkdir -p $(@D) $(BUILD)/signoff/_make
	@flow/signoff $* $< --libdir $(BUILD)/cells > $(BUILD)/signoff/_make/$*.sum 2> $(BUILD)/signoff/_make/$*.progress; \
	  rc=$$?; cat $(BUILD)/signoff/_make/$*.sum; [ $$rc = 0 ] && touch $@
$(STAMP)/signoff-pairs: STEP = signoff
$(STAMP)/signoff-pairs: $(GDS) $(SIGNOFF_TOOLS) | $(SLOT_WRAPPERS)
	@mkdir -p $(@D)
	@set -o pipefail; flow/signoff $(firstword $(CELLS)) $(BUILD)/cells/$(firstword $(CELLS)).gds --work $(BUILD)/signoff/_pairs \
	  --pairs $(subst $(space),$(comma),$(wordlist 2,999,$(CELLS))) 2>/dev/null | grep pairs
	@touch $@
$(STAMP)/signoff-pairs-sd: STEP = signoff
$(STAMP)/signoff-pairs-sd: $(SD_GDS) $(SIGNOFF_TOOLS) flow/kit_neighbours.txt | $(SLOT_WRAPPERS)
	@mkdir -p $(@D)
	@set -o pipefail; flow/signoff $(firstword $(SD_CELLS)) $(BUILD)/cells/$(firstword $(SD_CELLS)).gds --work $(BUILD)/signoff/_pairs_sd \
	  --pairs $(subst $(space),$(comma),$(wordlist 2,999,$(SD_CELLS)) $(KIT_NEIGHBOURS)) --kit $(KIT_GDS) 2>/dev/null | grep pairs
	@touch $@

# Function of each extracted cell in ngspice at every func corner, one job a cell.
func: $(ALL_CELLS:%=$(STAMP)/func/%)
$(STAMP)/func/%: STEP = func
$(STAMP)/func/%: $(BUILD)/cells/%.gds $$(wildcard cells/*/%.v) $$(wildcard cells/*/%.cdl) $(FUNC_TOOLS) | $(SLOT_WRAPPERS)
	@mkdir -p $(@D)
	@flow/func/check $* --corner all --quiet && touch $@

# Liberty of every cell at every Liberty corner of tech/sky130/corners.txt (committed in lib/).
liberty: $(LIBERTY)
$(LIBERTY): STEP = liberty
$(LIBERTY) &: $(GDS) $(SD_GDS) $(CELL_MODELS) $(CELL_CDL) $(LIB_TOOLS) | $(SLOT_WRAPPERS)
	@$(MAKE) -s --no-print-directory -C char lib JOBS=$(NPROC) || $(call AGAIN,$(LIBERTY))
	@touch $(LIBERTY)

# Our benches on kit cells against the kit's own Liberty; each leaf beside its nearest hd cell.
# (validate needs no tool; it waits for it so that the compiler has the slots first)
validate: reports/validate.md
reports/validate.md: STEP = validate
reports/validate.md: $(CHAR_TOOLS) | $(SLOT_WRAPPERS) $(ROTLAY)
	@$(MAKE) -s --no-print-directory -C char validate JOBS=$(NPROC) || $(call AGAIN,$@)
	@touch $@
vs-hd: reports/vs_hd.md
reports/vs_hd.md: STEP = vs-hd
reports/vs_hd.md: $(LIBERTY) $(GDS) $(SD_GDS) $(CHAR_TOOLS) | $(SLOT_WRAPPERS)
	@$(MAKE) -s --no-print-directory -C char vs_hd JOBS=$(NPROC) || $(call AGAIN,$@)
	@touch $@

# The macros, one per width of WIDTHS: GDS and .mag in build/macro; LEF and structural
# netlist committed.
macro: $(MACRO_GDS_ALL)
# one rule per width (a pattern would also match macro/rotlay_dp_behav.v and the dense macro's views)
define MACRO_RULE
$(BUILD)/macro/rotlay_dp$(1).gds lib/rotlay_dp$(1).lef macro/rotlay_dp$(1).v: STEP = macro
$(BUILD)/macro/rotlay_dp$(1).gds lib/rotlay_dp$(1).lef macro/rotlay_dp$(1).v &: macro/slice.txt $(STICKS) $(ROTLAY) $(TECH)
	@$(ROTLAY) assemble macro/slice.txt --width $(1) --out $(BUILD)/macro --lef lib/rotlay_dp$(1).lef --verilog macro/rotlay_dp$(1).v \
	  --stats $(BUILD)/macro/rotlay_dp$(1).stats
	@$(ROTLAY) audit $(BUILD)/macro/rotlay_dp$(1).gds --top rotlay_dp$(1) --list --fits > $(BUILD)/macro/rotlay_dp$(1).audit \
	  || $$(call AGAIN,$(BUILD)/macro/rotlay_dp$(1).gds)
endef
$(foreach w,$(WIDTHS),$(eval $(call MACRO_RULE,$(w))))

# Hand-written sources that the pattern macro/rotlay_dp%.v would otherwise claim as outputs
# (stem "_behav", "rf_behav"): without these rules a tool newer than them ran
# `rotlay assemble --width _behav` and stopped `make equiv`.
macro/rotlay_dp_behav.v macro/rotlay_dprf_behav.v: ;

widths:
	@echo $(WIDTHS)
macro-lib-widths:
	@echo $(MACRO_LIB_WIDTHS)
dprf-widths:
	@echo $(DPRF_WIDTHS)

# Each macro's RC extraction, once, for its function check and its Liberty.
$(BUILD)/macro/rotlay_dp%_rc.spice: STEP = macro-rc
$(BUILD)/macro/rotlay_dp%_rc.spice: $(BUILD)/macro/rotlay_dp%.gds $(EXTRACT_TOOLS) | $(SLOT_WRAPPERS)
	@flow/extract_rc rotlay_dp$* $< $@ --work $(BUILD)/macro/extract_rc_dp$*

macro-signoff: $(MACROS:%=$(STAMP)/macro-signoff/%)
$(STAMP)/macro-signoff/%: STEP = macro-signoff
$(STAMP)/macro-signoff/%: $(BUILD)/macro/%.gds lib/%.lef flow/signoff_macro flow/lef_check.py $(SIGNOFF_TOOLS) | $(SLOT_WRAPPERS)
	@mkdir -p $(@D)
	@flow/signoff_macro $* $(BUILD)/macro/$*.gds $(BUILD)/macro/$*.spice --work $(BUILD)/signoff/$*
	@$(PY) flow/lef_check.py lib/$*.lef $(BUILD)/macro/$*.gds
	@touch $@

# The dense macro: GDS in build/macro_sd, LEF and structural netlist committed; its sign-off,
# its abstract and its netlist against the behaviour, as the macro's.
macro-sd: $(STAMP)/macro-sd
$(MACRO_SD_GDS) lib/$(MACRO_SD).lef macro/$(MACRO_SD).v: STEP = macro-sd
$(MACRO_SD_GDS) lib/$(MACRO_SD).lef macro/$(MACRO_SD).v &: macro/slice.txt $(STICKS) $(ROTLAY) $(TECH)
	@$(ROTLAY) assemble macro/slice.txt --library $(SD) --rules min --macro 'rotlay_dp{width}_sd' --out $(BUILD)/macro_sd \
	  --lef lib/$(MACRO_SD).lef --verilog macro/$(MACRO_SD).v --stats $(BUILD)/macro_sd/$(MACRO_SD).stats
	@$(ROTLAY) audit $(MACRO_SD_GDS) --top $(MACRO_SD) --list > $(BUILD)/macro_sd/$(MACRO_SD).audit || $(call AGAIN,$(MACRO_SD_GDS))
$(STAMP)/macro-sd: STEP = macro-sd
$(STAMP)/macro-sd: $(MACRO_SD_GDS) lib/$(MACRO_SD).lef macro/$(MACRO_SD).v flow/signoff_macro flow/lef_check.py $(SIGNOFF_TOOLS) \
                   macro/tb_equiv.v macro/rotlay_dp_behav.v $(CELL_MODELS) | $(SLOT_WRAPPERS)
	@mkdir -p $(@D) $(BUILD)/equiv
	@flow/signoff_macro $(MACRO_SD) $(MACRO_SD_GDS) $(BUILD)/macro_sd/$(MACRO_SD).spice --work $(BUILD)/signoff/$(MACRO_SD)
	@$(PY) flow/lef_check.py lib/$(MACRO_SD).lef $(MACRO_SD_GDS)
	@iverilog -g2012 -DDUT=$(MACRO_SD) -o $(BUILD)/equiv/tb_sd macro/tb_equiv.v macro/$(MACRO_SD).v macro/rotlay_dp_behav.v $(CELL_MODELS) 2>&1 | grep -v 'Choosing typ' || true
	@vvp -n $(BUILD)/equiv/tb_sd > $(BUILD)/equiv/result_sd.txt
	@grep 'checks' $(BUILD)/equiv/result_sd.txt | sed 's/^/equiv $(MACRO_SD): /'
	@grep -q ', 0 mismatches' $(BUILD)/equiv/result_sd.txt
	@touch $@

# rotlay_dprf<W>: GDS and .mag in build/dprf, LEF and structural netlist committed, the
# audit of single cuts (none between leaves where a second one fits), the sign-off and the
# abstract as the macro's, and the structural netlist against macro/rotlay_dprf_behav.v
# (write every word, read it back, shift, hand the bus over, a reported conflict).
# (the views are named here, not only made by the pattern: make would delete them as intermediate)
dprf: dprf-build dprf-signoff dprf-equiv
dprf-build: $(DPRF:%=$(BUILD)/dprf/%.gds) $(DPRF:%=lib/%.lef) $(DPRF:%=macro/%.v)
dprf-signoff: $(DPRF:%=$(STAMP)/dprf-signoff/%)
dprf-equiv: $(DPRF:%=$(STAMP)/dprf-equiv/%)
# one rule a width (a pattern macro/rotlay_dprf%.v would also match the behaviour's file)
define DPRF_RULE
$(BUILD)/dprf/rotlay_dprf$(1).gds lib/rotlay_dprf$(1).lef macro/rotlay_dprf$(1).v: STEP = dprf
$(BUILD)/dprf/rotlay_dprf$(1).gds lib/rotlay_dprf$(1).lef macro/rotlay_dprf$(1).v &: $(DPRF_SLICE) $(STICKS) $(ROTLAY) $(TECH)
	@$(ROTLAY) assemble $(DPRF_SLICE) --width $(1) --out $(BUILD)/dprf --lef lib/rotlay_dprf$(1).lef --verilog macro/rotlay_dprf$(1).v \
	  --stats $(BUILD)/dprf/rotlay_dprf$(1).stats
	@$(ROTLAY) audit $(BUILD)/dprf/rotlay_dprf$(1).gds --top rotlay_dprf$(1) --list --fits --expect-fits 0 > $(BUILD)/dprf/rotlay_dprf$(1).audit \
	  || { tail -1 $(BUILD)/dprf/rotlay_dprf$(1).audit; $$(call AGAIN,$(BUILD)/dprf/rotlay_dprf$(1).gds); }
	@tail -1 $(BUILD)/dprf/rotlay_dprf$(1).audit | sed 's/^/audit rotlay_dprf$(1): /'
endef
$(foreach w,$(DPRF_WIDTHS),$(eval $(call DPRF_RULE,$(w))))
$(STAMP)/dprf-signoff/%: STEP = dprf
$(STAMP)/dprf-signoff/%: $(BUILD)/dprf/%.gds lib/%.lef flow/signoff_macro flow/lef_check.py $(SIGNOFF_TOOLS) | $(SLOT_WRAPPERS)
	@mkdir -p $(@D)
	@flow/signoff_macro $* $(BUILD)/dprf/$*.gds $(BUILD)/dprf/$*.spice --work $(BUILD)/signoff/$*
	@$(PY) flow/lef_check.py lib/$*.lef $(BUILD)/dprf/$*.gds
	@touch $@
$(STAMP)/dprf-equiv/rotlay_dprf%: STEP = dprf
$(STAMP)/dprf-equiv/rotlay_dprf%: macro/rotlay_dprf%.v macro/tb_dprf.v macro/rotlay_dprf_behav.v $(CELL_MODELS)
	@mkdir -p $(BUILD)/equiv $(@D)
	@iverilog -g2012 -DWIDTH=$* -DDUT=rotlay_dprf$* -o $(BUILD)/equiv/tb_dprf$* macro/tb_dprf.v macro/rotlay_dprf$*.v \
	  macro/rotlay_dprf_behav.v $(CELL_MODELS) 2>&1 | grep -v 'Choosing typ' || true
	@timeout 600 vvp -n $(BUILD)/equiv/tb_dprf$* > $(BUILD)/equiv/tb_dprf$*.log
	@grep 'checks' $(BUILD)/equiv/tb_dprf$*.log | sed 's/^/equiv rotlay_dprf$*: /'
	@grep -q ', 0 mismatches' $(BUILD)/equiv/tb_dprf$*.log
	@touch $@

# rotlay_dprf8's RC extraction and its function in ngspice at every macro-func corner of
# tech/sky130/corners.txt (macro/func/check_dprf: write every word, read it back, shift,
# hand the bus over).
dprf-func: $(BUILD)/dprf_func/summary_dprf8.txt
$(BUILD)/dprf/rotlay_dprf8_rc.spice: STEP = dprf
$(BUILD)/dprf/rotlay_dprf8_rc.spice: $(BUILD)/dprf/rotlay_dprf8.gds $(EXTRACT_TOOLS) | $(SLOT_WRAPPERS)
	@flow/extract_rc rotlay_dprf8 $< $@ --work $(BUILD)/dprf/extract_rc_dprf8
$(BUILD)/dprf_func/summary_dprf8.txt: STEP = dprf
$(BUILD)/dprf_func/summary_dprf8.txt: $(BUILD)/dprf/rotlay_dprf8_rc.spice macro/func/check_dprf $(MACRO_TOOLS) \
                                      macro/rotlay_dprf_behav.v $(CORNERS_TXT) | $(SLOT_WRAPPERS)
	@mkdir -p $(@D)
	@set -o pipefail; macro/func/check_dprf --width 8 --corner all --netlist $< | tee $(@D)/check_dprf8.log; rc=$$?; \
	  grep -E '^(PASS|FAIL)' $(@D)/check_dprf8.log > $@; [ $$rc = 0 ] || $(call AGAIN,$@)

# The structural netlists against the behavioural model, in Icarus.
equiv: $(MACROS:%=$(STAMP)/equiv/%)
$(STAMP)/equiv/rotlay_dp%: STEP = equiv
$(STAMP)/equiv/rotlay_dp%: macro/rotlay_dp%.v macro/tb_equiv.v macro/rotlay_dp_behav.v $(CELL_MODELS)
	@mkdir -p $(BUILD)/equiv $(@D)
	@iverilog -g2012 -DWIDTH=$* -DDUT=rotlay_dp$* -o $(BUILD)/equiv/tb$* macro/tb_equiv.v macro/rotlay_dp$*.v macro/rotlay_dp_behav.v \
	  $(CELL_MODELS) 2>&1 | grep -v 'Choosing typ' || true
	@vvp -n $(BUILD)/equiv/tb$* > $(BUILD)/equiv/tb$*.log
	@grep 'checks' $(BUILD)/equiv/tb$*.log | sed 's/^/equiv rotlay_dp$*: /'
	@grep -q ', 0 mismatches' $(BUILD)/equiv/tb$*.log
	@touch $@

# The extracted macros in ngspice (function at their corners, tech/sky130/corners.txt), and
# their timing models.
macro-func: $(WIDTHS:%=$(BUILD)/macro_func/summary_dp%.txt)
$(BUILD)/macro_func/summary_dp%.txt: STEP = macro-func
$(BUILD)/macro_func/summary_dp%.txt: $(BUILD)/macro/rotlay_dp%_rc.spice $(MACRO_TOOLS) macro/rotlay_dp_behav.v $(CORNERS_TXT) | $(SLOT_WRAPPERS)
	@mkdir -p $(@D)
	@set -o pipefail; macro/func/check --width $* --corner all --netlist $< | tee $(@D)/check_dp$*.log; rc=$$?; \
	  grep -E '^(PASS|FAIL)' $(@D)/check_dp$*.log > $@; [ $$rc = 0 ] || $(call AGAIN,$@)
macro-liberty: $(MACRO_LIBERTY)
$(foreach w,$(MACRO_LIB_WIDTHS),$(eval $(call MACRO_LIB_RULE,$(w))))

# A routed block of every row cell (reports/block.md); the macro placed as a hard macro
# in an ORFS block (reports/macro-use-dp<W>.md); the comparison with Yosys + ORFS on hd.
block: reports/block.md
reports/block.md: STEP = block
reports/block.md: $(GDS) $(LIBERTY) lib/rotlay_sc.lef $(CELL_MODELS) $(CELL_CDL) $(shell find block -path block/mixed -prune -o -type f -print) \
                  $(CORNERS_TXT) | $(SLOT_WRAPPERS)
	@block/run --jobs $(NPROC) || $(call AGAIN,$@)
# The dense cells beside the kit's in the rows of an ORFS block (reports/mixed.md).
mixed: reports/mixed.md
reports/mixed.md: STEP = mixed
reports/mixed.md: $(SD_GDS) $(LIBERTY) lib/$(SD).lef $(CELL_MODELS) $(CELL_CDL) $(shell find block/mixed -type f) \
                  $(CORNERS_TXT) | $(SLOT_WRAPPERS)
	@block/mixed/run || $(call AGAIN,$@)
# ORFS's gcd on our dense cells alone beside its stock sky130hd run, both pushed to their best
# clock period (block/gcd/README.md, reports/gcd.md): two chains of ORFS runs side by side.
GCD_HELPERS := block/mixed/scripts/lib_gds.py block/mixed/scripts/lvs_verilog.tcl block/mixed/kit_no_devices.txt \
               block/scripts/magic_block.tcl block/scripts/lvs.tcl block/scripts/lvs_verdict.py flow/cdl2spice.py \
               flow/klayout/lyrdb_count.py flow/machine_paths.py char/cellcfg.py
gcd: reports/gcd.md
reports/gcd.md: STEP = gcd
reports/gcd.md: $(SD_GDS) lib/$(SD).lef $(LIB_CORNERS:%=lib/$(SD)__%.lib) $(ROTLAY) $(CELL_MODELS) $(CELL_CDL) \
                $(shell find block/gcd -type f) $(GCD_HELPERS) $(CORNERS_TXT) | $(SLOT_WRAPPERS)
	@block/gcd/search --jobs $(NPROC) || $(call AGAIN,$@)
macro-use: $(MACRO_LIB_WIDTHS:%=reports/macro-use-dp%.md)
reports/macro-use-dp%.md: STEP = macro-use
reports/macro-use-dp%.md: $(BUILD)/macro/rotlay_dp%.gds lib/rotlay_dp%.lef $$(foreach c,$$(MLIB_CORNERS),lib/rotlay_dp$$*__$$(c).lib) macro/rotlay_dp%.v \
                          $(CELL_MODELS) $(shell find macro/use -type f) $(CORNERS_TXT) | $(SLOT_WRAPPERS)
	@macro/use/run --width $* || $(call AGAIN,$@)
# The baseline's ORFS runs need neither the tool nor the cells: they start at once, side by
# side, each in the one job slot make gives it: OpenROAD on one thread (ORFS_CORES).  Measured
# here: the routed results are identical with 1 and 3 threads, and 3 threads were not faster
# (w8 default 151 s / 196 s, nobuf 175 s / 173 s on a shared machine), as macro/use/run found.
ORFS_CORES ?= 1
compare-orfs: STEP = compare-orfs
compare-orfs: | $(SLOT_WRAPPERS)
	@$(MAKE) -s --no-print-directory -C compare orfs NUM_CORES=$(ORFS_CORES)
compare: STEP = compare
compare: tool compare-orfs | $(SLOT_WRAPPERS)
	@$(MAKE) -s --no-print-directory -C compare report NUM_CORES=$(ORFS_CORES)
# rotlay_dprf8 against its Yosys + ORFS baseline (compare/dprf): the section `## rotlay_dprf8`
# of reports/compare.md (after compare's own report, which keeps the section).
compare-dprf: STEP = compare
compare-dprf: compare $(BUILD)/dprf/rotlay_dprf8.gds | $(SLOT_WRAPPERS)
	@$(MAKE) -j1 -s --no-print-directory -C compare/dprf report NUM_CORES=$(ORFS_CORES)

xor: reports/xor.md
reports/xor.md: STEP = xor
reports/xor.md: $(GDS) $(SD_GDS) flow/klayout/xor_kit.py | $(SLOT_WRAPPERS)
	@set -o pipefail; $(PY) flow/klayout/xor_kit.py $(BUILD)/cells $(KIT_GDS) $(HDLL_GDS) --report $@ | tail -1 || $(call AGAIN,$@)

reports: reports/cuts.md reports/leaves.md reports/macro.md reports/img/$(MACRO).png reports/img/$(MACRO)_slice.png
reports/cuts.md: STEP = reports
reports/cuts.md: $(GDS) $(SD_GDS) flow/report_cuts.py
	@$(PY) flow/report_cuts.py reports/cuts > $@.tmp && mv $@.tmp $@
reports/leaves.md: STEP = reports
reports/leaves.md: $(ALL_CELLS:%=$(STAMP)/signoff/%) $(ALL_CELLS:%=$(STAMP)/func/%) flow/report_leaves.py $(CORNERS_TXT)
	@$(PY) flow/report_leaves.py $(BUILD) > $@.tmp && mv $@.tmp $@
	@echo "wrote $@"
reports/img/$(MACRO).png: STEP = reports
reports/img/$(MACRO).png: $(MACRO_GDS) flow/klayout/render.py | $(SLOT_WRAPPERS)
	@mkdir -p $(@D)
	@klayout -zz -r flow/klayout/render.py -rd gds=$< -rd cell=$(MACRO) -rd png=$@ -rd width=1000 > /dev/null
reports/img/$(MACRO)_slice.png: STEP = reports
reports/img/$(MACRO)_slice.png: $(MACRO_GDS) flow/klayout/render.py | $(SLOT_WRAPPERS)
	@mkdir -p $(@D)
	@klayout -zz -r flow/klayout/render.py -rd gds=$< -rd cell=$(MACRO) -rd png=$@ -rd width=1400 -rd box=0,12.24,38.64,16.83 > /dev/null
reports/macro.md reports/$(MACRO)-single-cuts.txt: STEP = reports
reports/macro.md reports/$(MACRO)-single-cuts.txt &: $(MACRO_GDS_ALL) $(MACROS:%=$(STAMP)/macro-signoff/%) \
                                                      $(WIDTHS:%=$(BUILD)/macro_func/summary_dp%.txt) flow/report_macro.py
	@$(PY) flow/report_macro.py $(MACROS) > reports/macro.md.tmp && mv reports/macro.md.tmp reports/macro.md
	@echo "wrote reports/macro.md"

unit: tool
	@cd $(BUILD)/cmake && ctest --output-on-failure -j $(NPROC)

# The gate runs its own stages at --jobs (it wipes build/ first); no job-slot wrappers there.
# The gate gives each stage its own -j: nothing of this make's flags or job server reaches it
# (ORFS's Makefile fails under -j2: "No rule to make target ... 2_1_floorplan.sdc").
test:
	@PATH='$(PATH_NO_SLOTS)' MAKEFLAGS= MFLAGS= flow/gate --jobs $(NPROC)

# The unmet list: every promised figure of targets.txt read from the reports (flow/targets.py);
# unmet rows are printed, not an error.  `make release VERSION=x.y` tags only when none is left.
targets:
	@$(PY) flow/targets.py

# No machine path (the build machine's absolute paths) in any committed text file.
paths:
	@$(PY) flow/check_paths.py

release:
	@$(PY) flow/targets.py --require-met || { echo "release: refused while targets are unmet (make targets)"; exit 1; }
	@[ -n "$(VERSION)" ] || { echo "release: give VERSION=x.y"; exit 2; }
	@git diff --quiet HEAD || { echo "release: uncommitted changes"; exit 1; }
	@git tag -a "v$(VERSION)" -m "rotlay $(VERSION): every target of targets.txt met"
	@echo "release: tagged v$(VERSION)"

clean:
	rm -rf $(BUILD)
