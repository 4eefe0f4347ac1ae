# compare/: the baseline (Yosys + ORFS on sky130_fd_sc_hd) against rotlay_dp<W>,
# both measured by the same extractor (Magic RC), simulator (ngspice), drive, load
# and corners.  Writes reports/compare.md and its PNGs; everything else goes to
# build/compare/.  See compare/README.md.
#
#   make -C compare            full flow for W=8 (both ORFS runs, extraction, sims, report)
#   make -C compare report     the same (the root Makefile's `make compare`)
#   make -C compare fast       CI mode: RTL equivalence, ORFS synthesis only, tri-state
#                              check on the netlist and on a stock-synthesis netlist that
#                              must FAIL it, measurement self-tests
#   make -C compare WIDTHS="8 16 32" report    more widths (each adds three ORFS runs)
# A baseline whose ORFS run fails is not retried: its failed.txt names the failure, the
# report names it, and the comparison uses the others (rm failed.txt to try again).
SHELL      := /bin/bash
.SHELLFLAGS := -eo pipefail -c
HERE       := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT       := $(abspath $(HERE)/..)
B          := $(ROOT)/build/compare
ROTLAY     := $(ROOT)/build/cmake/rotlay
PY         := /usr/bin/python3
NUM_CORES  ?= $(shell nproc)
WIDTHS     ?= 8 16 32
# Baselines: ORFS default; DONT_BUFFER_PORTS=1 (no port buffers); util70: no port buffers and
# the core at 70 % utilisation (placement density 0.80), the denser floorplan a fair engineer
# tries next (timing-driven placement and the tight clock are already on in all three).
VARIANTS   := default nobuf util70
export TMPDIR := /tmp
export ROTLAY_CLOAD_PF ?= 0.010
ORFS_DIR    = $(B)/w$(1)/$(2)
ORFS_RES    = $(B)/w$(1)/$(2)/results/sky130hd/rotlay_dp$(1)/base
# -j1: ORFS's Makefile is not safe in parallel (under -j3: "No rule to make target
# .../2_1_floorplan.sdc"); its stages run one after another anyway, each on NUM_CORES threads
ORFS_ARGS   = -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(HERE)/orfs/config.mk \
              ROTLAY_W=$(1) ROTLAY_CMP_DIR=$(HERE) ROTLAY_TOPV=$(B)/w$(1)/top$(1).v \
              NUM_CORES=$(NUM_CORES) DONT_BUFFER_PORTS=$(if $(filter nobuf util70,$(2)),1,0) \
              $(if $(filter util70,$(2)),CORE_UTILIZATION=70 PLACE_DENSITY=0.80)

.PHONY: all report fast equiv orfs measure clean-baseline
.DELETE_ON_ERROR:
# every output is kept (the sim parts too): a second run redoes nothing that is up to date
.NOTINTERMEDIATE:

all: report

# ---- RTL ---------------------------------------------------------------------------
define TOP_RULE
$(B)/w$(1)/top$(1).v: $(HERE)/orfs/top.v.in
	@mkdir -p $$(@D); sed 's/@W@/$(1)/g' $$< > $$@
endef
$(foreach w,$(WIDTHS),$(eval $(call TOP_RULE,$(w))))

# iverilog: compare/rtl against macro/rotlay_dp_behav.v (exhaustive S/SH/OE_N x random A)
$(B)/w%/equiv.txt: $(HERE)/rtl/rotlay_dp_cmp.v $(ROOT)/macro/rotlay_dp_behav.v $(HERE)/tb/tb_equiv_cmp.v
	@mkdir -p $(@D)
	iverilog -g2012 -DWIDTH=$* -o $(B)/w$*/equiv.vvp $(HERE)/tb/tb_equiv_cmp.v $(HERE)/rtl/rotlay_dp_cmp.v $(ROOT)/macro/rotlay_dp_behav.v
	vvp -n $(B)/w$*/equiv.vvp | tee $@.tmp; grep -q '^PASS' $@.tmp; mv $@.tmp $@

equiv: $(foreach w,$(WIDTHS),$(B)/w$(w)/equiv.txt)

# ---- ORFS runs (the long part) ----------------------------------------------------
define ORFS_RULE
$(call ORFS_RES,$(1),$(2))/6_final.gds: $(B)/w$(1)/top$(1).v $(HERE)/rtl/rotlay_dp_cmp.v $(wildcard $(HERE)/orfs/*)
	@mkdir -p $(call ORFS_DIR,$(1),$(2))
	@echo "== ORFS w$(1) $(2) ($(NUM_CORES) cores) -> $(call ORFS_DIR,$(1),$(2))/flow.log"
	cd $(call ORFS_DIR,$(1),$(2)) && rm -rf results logs reports objects failed.txt && \
	  { /usr/bin/time -f 'ORFS wall %e s' -o time.txt $(MAKE) $(call ORFS_ARGS,$(1),$(2)) > flow.log 2>&1 || \
	    { tail -30 flow.log; echo "ORFS failed: $$$$(grep -m1 -E '^\[ERROR|^Error' flow.log)" > failed.txt; cat failed.txt; }; }
	@cat $(call ORFS_DIR,$(1),$(2))/time.txt
endef
$(foreach w,$(WIDTHS),$(foreach v,$(VARIANTS),$(eval $(call ORFS_RULE,$(w),$(v)))))

# the baselines of a width whose ORFS run did not fail (read when make starts: `report`
# runs the ORFS runs in one make and the measurements in the next)
OK_VARIANTS = $(foreach v,$(VARIANTS),$(if $(wildcard $(call ORFS_DIR,$(1),$(v))/failed.txt),,$(v)))

orfs: $(foreach w,$(WIDTHS),$(foreach v,$(call OK_VARIANTS,$(w)),$(call ORFS_RES,$(w),$(v))/6_final.gds))

# ---- measurements, per width and side (ours, default, nobuf) -------------------------
# Every output X gets X.cmd: the command that made it (the report lists them).
LOG = @mkdir -p $(dir $(1)); echo '$(2)' > $(1).cmd; echo "== $(patsubst $(B)/%,%,$(1))"; $(2)
# Corners from tech/sky130/corners.txt (flow/corners.py): delay rows (ngspice both sides, OpenSTA
# on the baseline with the kit's hd Liberty) at every `delay` corner, energy at every `energy`
# corner; the tri-state check reads the impl corner's kit Liberty.  C_PAIRS: short:name words.
C_PAIRS   := $(shell $(PY) $(ROOT)/flow/corners.py list --field short,name --sep : || echo __bad__)
C_DELAY   := $(shell $(PY) $(ROOT)/flow/corners.py list --use delay --field short || echo __bad__)
C_ENERGY  := $(shell $(PY) $(ROOT)/flow/corners.py list --use energy --field short || echo __bad__)
C_IMPL    := $(shell $(PY) $(ROOT)/flow/corners.py one impl --field short || echo __bad__)
ifneq ($(filter __bad__,$(C_PAIRS) $(C_DELAY) $(C_ENERGY) $(C_IMPL)),)
$(error tech/sky130/corners.txt is bad, see the message above)
endif
KITLIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$(patsubst $(1):%,%,$(filter $(1):%,$(C_PAIRS))).lib
SIMS := $(C_DELAY:%=sim/delay_%.json) $(C_ENERGY:%=sim/energy_%.json)
# Each delay and energy run is split into parts that run in parallel (scripts/sim.py: a part
# per stimulus group / group of vectors, started from a state its inputs determine) and are
# merged into the run's JSON: sim/parts/<kind>_<corner>.<part>.json -> sim/<kind>_<corner>.json.
DELAY_PARTS  := $(shell $(PY) $(HERE)/scripts/sim.py parts delay || echo __bad__)
ENERGY_PARTS := $(shell $(PY) $(HERE)/scripts/sim.py parts energy || echo __bad__)
ifneq ($(filter __bad__,$(DELAY_PARTS) $(ENERGY_PARTS)),)
$(error compare/scripts/sim.py parts failed, see the message above)
endif
PCORNER = $(basename $(1))
PNUM    = $(patsubst .%,%,$(suffix $(1)))
MEAS := layout.gds audit.json rc.spice geom.json $(SIMS)

$(ROTLAY):
	$(MAKE) -C $(ROOT) tool

define SIDE_RULES
# $(1)=width $(2)=side dir
$(B)/w$(1)/$(2)/audit.json: $(B)/w$(1)/$(2)/layout.gds $(ROTLAY)
	$$(call LOG,$$@,$(PY) $(HERE)/scripts/audit.py $(ROTLAY) $$< rotlay_dp$(1) $$@)
$(B)/w$(1)/$(2)/rc.spice: $(B)/w$(1)/$(2)/layout.gds $(HERE)/scripts/extract.sh $(HERE)/scripts/extract.tcl
	$$(call LOG,$$@,$(HERE)/scripts/extract.sh $$< rotlay_dp$(1) $$@ $(B)/w$(1)/$(2)/ext $(1))
$(B)/w$(1)/$(2)/geom.json: $(B)/w$(1)/$(2)/layout.gds $(HERE)/scripts/geom.py
	$$(call LOG,$$@,cd $(ROOT) && $(PY) $(HERE)/scripts/geom.py $$< rotlay_dp$(1) $$@ --lef $(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef)
$(B)/w$(1)/$(2)/sim/parts/delay_%.json: $(B)/w$(1)/$(2)/rc.spice $(HERE)/scripts/sim.py
	$$(call LOG,$$@,$(PY) $(HERE)/scripts/sim.py delay $$< $$(call PCORNER,$$*) $$@ --part $$(call PNUM,$$*) --width $(1) || [ $$$$? = 3 ])
$(B)/w$(1)/$(2)/sim/parts/energy_%.json: $(B)/w$(1)/$(2)/rc.spice $(HERE)/scripts/sim.py
	$$(call LOG,$$@,$(PY) $(HERE)/scripts/sim.py energy $$< $$(call PCORNER,$$*) $$@ --part $$(call PNUM,$$*) --width $(1) || [ $$$$? = 3 ])
$(B)/w$(1)/$(2)/sim/delay_%.json: $(foreach k,$(DELAY_PARTS),$(B)/w$(1)/$(2)/sim/parts/delay_%.$(k).json)
	$$(call LOG,$$@,$(PY) $(HERE)/scripts/sim.py merge delay $$@ $$^ || [ $$$$? = 3 ])
$(B)/w$(1)/$(2)/sim/energy_%.json: $(foreach k,$(ENERGY_PARTS),$(B)/w$(1)/$(2)/sim/parts/energy_%.$(k).json)
	$$(call LOG,$$@,$(PY) $(HERE)/scripts/sim.py merge energy $$@ $$^ || [ $$$$? = 3 ])
$(B)/w$(1)/$(2)/layout.png: $(B)/w$(1)/$(2)/layout.gds $(foreach s,ours $(call OK_VARIANTS,$(1)),$(B)/w$(1)/$(s)/geom.json)
	$$(call LOG,$$@,$(PY) $(HERE)/scripts/render.py $(B)/w$(1) $(2) rotlay_dp$(1) $$@)
endef

# The generator's own time to build the macro (the bench section): three runs, each timed.
# layout.gds is replaced only when the layout changed, so a rebuilt tool that draws the
# same macro does not rerun the measurements.
define OURS_RULES
$(B)/w$(1)/ours/layout.gds: $(ROTLAY) $(ROOT)/macro/slice.txt $(wildcard $(ROOT)/cells/*/*.stick)
	$$(call LOG,$$@,cd $(ROOT) && rm -f $(B)/w$(1)/ours/assemble_s.txt && for k in 1 2 3; do /usr/bin/time -f %e -a -o $(B)/w$(1)/ours/assemble_s.txt $(ROTLAY) assemble macro/slice.txt --width $(1) --out $(B)/w$(1)/ours --stats $(B)/w$(1)/ours/rotlay_dp$(1).stats > /dev/null 2>&1 || exit 1; done && { cmp -s $(B)/w$(1)/ours/rotlay_dp$(1).gds $$@ || cp $(B)/w$(1)/ours/rotlay_dp$(1).gds $$@; })
endef

define BASE_RULES
# $(1)=width $(2)=variant
$(B)/w$(1)/$(2)/layout.gds: $(call ORFS_RES,$(1),$(2))/6_final.gds
	$$(call LOG,$$@,$(PY) $(HERE)/scripts/normalize_gds.py $$< $$@)
$(B)/w$(1)/$(2)/audit_logic.json: $(B)/w$(1)/$(2)/layout.gds $(ROTLAY)
	$$(call LOG,$$@,$(PY) $(HERE)/scripts/strip_cells.py $$< rotlay_dp$(1) $(B)/w$(1)/$(2)/logic.gds && $(PY) $(HERE)/scripts/audit.py $(ROTLAY) $(B)/w$(1)/$(2)/logic.gds rotlay_dp$(1) $$@)
$(B)/w$(1)/$(2)/tribuf.txt: $(call ORFS_RES,$(1),$(2))/6_final.gds
	$$(call LOG,$$@,for f in 1_2_yosys.v 6_final.v; do $(PY) $(HERE)/scripts/check_tribuf.py $(call ORFS_RES,$(1),$(2))/$$$$f rotlay_dp$(1) $(1) $(call KITLIB,$(C_IMPL)); done | tee $$@)
$(B)/w$(1)/$(2)/gate_equiv.txt: $(call ORFS_RES,$(1),$(2))/6_final.gds $(HERE)/tb/tb_equiv_cmp.v
	$$(call LOG,$$@,$(call GATESIM,$(1),$(call ORFS_RES,$(1),$(2))/6_final.v,$(B)/w$(1)/$(2)) | tee $$@.tmp && grep -q ^PASS $$@.tmp && mv $$@.tmp $$@)
$(B)/w$(1)/$(2)/sta_%.txt: $(call ORFS_RES,$(1),$(2))/6_final.gds $(HERE)/scripts/sta.tcl
	$$(call LOG,$$@,STA_V=$(call ORFS_RES,$(1),$(2))/6_final.v STA_TOP=rotlay_dp$(1) STA_SPEF=$(call ORFS_RES,$(1),$(2))/6_final.spef STA_SDC=$(call ORFS_RES,$(1),$(2))/6_final.sdc STA_LIB=$$(call KITLIB,$$*) STA_OUT=$$@ sta -no_init -exit $(HERE)/scripts/sta.tcl > $$@.log)
$(B)/w$(1)/$(2)/orfs.json: $(call ORFS_RES,$(1),$(2))/6_final.gds $(HERE)/scripts/orfs_facts.py
	$$(call LOG,$$@,$(PY) $(HERE)/scripts/orfs_facts.py $(call ORFS_DIR,$(1),$(2)) rotlay_dp$(1) $$@)
endef

# The dense macro: the same slice drawn from rotlay_sd on the minimum rules (docs/pitch.md;
# the top Makefile's macro-sd signs it off as rotlay_dp8_sd), measured as ours at DENSE_WIDTHS:
# what the relaxed rules cost. Its top cell is named rotlay_dp<W> here, as every other side's.
DENSE_WIDTHS ?= 8
define DENSE_RULES
$(B)/w$(1)/dense/layout.gds: $(ROTLAY) $(ROOT)/macro/slice.txt $(wildcard $(ROOT)/cells/*/*.stick)
	$$(call LOG,$$@,cd $(ROOT) && $(ROTLAY) assemble macro/slice.txt --width $(1) --library rotlay_sd --rules min --macro 'rotlay_dp{width}' --out $(B)/w$(1)/dense --stats $(B)/w$(1)/dense/rotlay_dp$(1).stats > /dev/null && { cmp -s $(B)/w$(1)/dense/rotlay_dp$(1).gds $$@ || cp $(B)/w$(1)/dense/rotlay_dp$(1).gds $$@; })
endef

HDV := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
# gate-level netlist (kit functional models) against the behaviour: $(1)=w $(2)=netlist $(3)=dir
GATESIM = iverilog -g2012 -DWIDTH=$(1) -DGATE=rotlay_dp$(1) -DFUNCTIONAL -DUNIT_DELAY=\#0 -o $(3)/gate.vvp $(HERE)/tb/tb_equiv_cmp.v $(2) $(ROOT)/macro/rotlay_dp_behav.v $(HDV)/primitives.v $(HDV)/sky130_fd_sc_hd.v && vvp -n $(3)/gate.vvp

$(foreach w,$(WIDTHS),$(eval $(call OURS_RULES,$(w))))
$(foreach w,$(WIDTHS),$(foreach s,ours $(VARIANTS),$(eval $(call SIDE_RULES,$(w),$(s)))))
$(foreach w,$(WIDTHS),$(foreach v,$(VARIANTS),$(eval $(call BASE_RULES,$(w),$(v)))))
$(foreach w,$(filter $(DENSE_WIDTHS),$(WIDTHS)),$(eval $(call DENSE_RULES,$(w))) $(eval $(call SIDE_RULES,$(w),dense)))

SIDE_OUT = $(foreach f,$(MEAS) layout.png,$(B)/w$(1)/$(2)/$(f))
BASE_OUT = $(foreach f,audit_logic.json tribuf.txt gate_equiv.txt $(C_DELAY:%=sta_%.txt) orfs.json,$(B)/w$(1)/$(2)/$(f))
WIDTH_OUT = $(B)/w$(1)/equiv.txt $(call SIDE_OUT,$(1),ours) \
  $(foreach v,$(call OK_VARIANTS,$(1)),$(call SIDE_OUT,$(1),$(v)) $(call BASE_OUT,$(1),$(v))) \
  $(if $(filter $(1),$(DENSE_WIDTHS)),$(call SIDE_OUT,$(1),dense))

measure: $(foreach w,$(WIDTHS),$(call WIDTH_OUT,$(w)))

# the report is remade when a measurement or the report script is newer (not on every run);
# the root Makefile runs `orfs` first (compare-orfs), so that a failed baseline is known here
report: $(ROOT)/reports/compare.md
$(ROOT)/reports/compare.md: $(foreach w,$(WIDTHS),$(call WIDTH_OUT,$(w))) $(HERE)/scripts/report.py
	$(PY) $(HERE)/scripts/report.py --build $(B) --widths "$(WIDTHS)" --variants "$(VARIANTS)" --out $@

clean-baseline:
	rm -rf $(B)

# ---- fast mode (CI) ----------------------------------------------------------------
# 1. RTL against the behaviour, and a mutant RTL (rotate-by-2 made rotate-by-3) that
#    must fail the same bench;
# 2. ORFS synthesis only, with the tri-state hook: check_tribuf.py and a gate-level
#    simulation of 1_2_yosys.v (kit models) must PASS;
# 3. ORFS synthesis with the stock script (SYNTH_CANONICALIZE_TCL empty): both must FAIL;
# 4. geom.py on a layout with known critical areas (selftest_geom.py).
F := $(B)/fast
fast: $(B)/w8/equiv.txt $(B)/w8/top8.v
	@mkdir -p $(F)
	@sed 's/(2 % WIDTH)/(3 % WIDTH)/' $(HERE)/rtl/rotlay_dp_cmp.v > $(F)/mutant.v
	@iverilog -g2012 -DWIDTH=8 -o $(F)/mutant.vvp $(HERE)/tb/tb_equiv_cmp.v $(F)/mutant.v $(ROOT)/macro/rotlay_dp_behav.v
	@if vvp -n $(F)/mutant.vvp > $(F)/mutant.txt 2>&1; then echo "FAIL fast: mutant RTL passed the equivalence bench"; exit 1; \
	  else echo "PASS fast: mutant RTL fails the bench ($$(grep -m1 FAIL $(F)/mutant.txt))"; fi
	@for v in hook stock; do rm -rf $(F)/$$v; mkdir -p $(F)/$$v; \
	  ( cd $(F)/$$v && $(MAKE) $(call ORFS_ARGS,8,default) $$( [ $$v = stock ] && echo SYNTH_CANONICALIZE_TCL= ) synth > synth.log 2>&1 ) \
	    || { tail -20 $(F)/$$v/synth.log; exit 1; }; done
	@$(PY) $(HERE)/scripts/check_tribuf.py $(F)/hook/results/sky130hd/rotlay_dp8/base/1_2_yosys.v rotlay_dp8 8 $(call KITLIB,$(C_IMPL))
	@$(call GATESIM,8,$(F)/hook/results/sky130hd/rotlay_dp8/base/1_2_yosys.v,$(F)/hook) | grep -E '^(PASS|FAIL)'
	@if $(PY) $(HERE)/scripts/check_tribuf.py $(F)/stock/results/sky130hd/rotlay_dp8/base/1_2_yosys.v rotlay_dp8 8 $(call KITLIB,$(C_IMPL)) > $(F)/stock/tribuf.txt; \
	  then echo "FAIL fast: stock synthesis passed the tri-state check"; exit 1; \
	  else echo "PASS fast: stock synthesis fails the tri-state check ($$(cut -c1-110 $(F)/stock/tribuf.txt)...)"; fi
	@if $(call GATESIM,8,$(F)/stock/results/sky130hd/rotlay_dp8/base/1_2_yosys.v,$(F)/stock) > $(F)/stock/gate.txt 2>&1; \
	  then echo "FAIL fast: stock netlist passed the gate-level bench"; exit 1; \
	  else echo "PASS fast: stock netlist fails the gate-level bench ($$(grep -m1 -E 'FAIL' $(F)/stock/gate.txt))"; fi
	@$(PY) $(HERE)/scripts/selftest_geom.py $(F)/geom
