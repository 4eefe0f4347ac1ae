# compare/dprf: rotlay_dprf8 (issue 19) against the same function by Yosys + ORFS on
# sky130_fd_sc_hd, both measured by compare/'s tools: Magic RC extraction
# (scripts/extract.sh), ngspice with the same drive and load (sim_dprf.py, at every `delay`
# corner of tech/sky130/corners.txt), `rotlay audit --fits`, KLayout geometry (bbox). The
# section `## rotlay_dprf8 ...` of reports/compare.md is written by scripts/report.py.
#   make -C compare/dprf           the ORFS run, the measurements, the report section
#                                  (-j1 on a shared machine: an ngspice run of an extracted
#                                  baseline takes 3.5 GB; three side by side were OOM-killed)
#   make -C compare/dprf fast      CI: the RTL against the behaviour, a mutant that must fail,
#                                  ORFS synthesis with the tri-state hook (check_tribuf)
SHELL      := /bin/bash
.SHELLFLAGS := -eo pipefail -c
HERE       := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CMP        := $(abspath $(HERE)/..)
ROOT       := $(abspath $(HERE)/../..)
B          := $(ROOT)/build/compare_dprf
ROTLAY     := $(ROOT)/build/cmake/rotlay
PY         := /usr/bin/python3
NUM_CORES  ?= 1
export TMPDIR := /tmp
C_PAIRS   := $(shell $(PY) $(ROOT)/flow/corners.py list --field short,name --sep : || echo __bad__)
C_DELAY   := $(shell $(PY) $(ROOT)/flow/corners.py list --use delay --field short || echo __bad__)
C_IMPL    := $(shell $(PY) $(ROOT)/flow/corners.py one impl --field short || echo __bad__)
ifneq ($(filter __bad__,$(C_PAIRS) $(C_DELAY) $(C_IMPL)),)
$(error tech/sky130/corners.txt is bad, see the message above)
endif
KITLIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$(patsubst $(1):%,%,$(filter $(1):%,$(C_PAIRS))).lib
# Two baselines (compare/'s nobuf and util70 settings): side `base` = no port buffers at
# CORE_UTILIZATION 50 (ORFS run in w8/), side `util70` = the same at 70 % and placement
# density 0.80 (w8_util70/); ratios are against the better of the two in each row.
RES       := $(B)/w8/results/sky130hd/rotlay_dprf8/base
RES70     := $(B)/w8_util70/results/sky130hd/rotlay_dprf8/base
ORFS_ARGS  = -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(HERE)/config.mk ROTLAY_CMP_DIR=$(CMP) \
             ROTLAY_DPRF_DIR=$(HERE) NUM_CORES=$(NUM_CORES)
LOG = @mkdir -p $(dir $(1)); echo '$(2)' > $(1).cmd; echo "== $(patsubst $(B)/%,%,$(1))"; $(2)
SIDES := ours base util70
MEAS  := layout.gds audit.json rc.spice geom.json $(C_DELAY:%=sim_%.json)

.PHONY: all report fast orfs
.DELETE_ON_ERROR:
.NOTINTERMEDIATE:
all: report

orfs: $(RES)/6_final.gds $(RES70)/6_final.gds
# $(1) = ORFS folder, $(2) = extra ORFS arguments
define ORFS_RULE
$(B)/$(1)/results/sky130hd/rotlay_dprf8/base/6_final.gds: $(HERE)/rotlay_dprf_cmp.v $(HERE)/config.mk $(HERE)/constraint.sdc $(wildcard $(CMP)/orfs/*)
	@mkdir -p $(B)/$(1)
	@echo "== ORFS rotlay_dprf8 baseline $(1) ($(NUM_CORES) cores) -> $(B)/$(1)/flow.log"
	cd $(B)/$(1) && rm -rf results logs reports objects && \
	  /usr/bin/time -f 'ORFS wall %e s' -o time.txt $$(MAKE) $$(ORFS_ARGS) $(2) > flow.log 2>&1 || { tail -30 flow.log; exit 1; }
	@cat $(B)/$(1)/time.txt
endef
$(eval $(call ORFS_RULE,w8,))
$(eval $(call ORFS_RULE,w8_util70,CORE_UTILIZATION=70 PLACE_DENSITY=0.80))

$(B)/ours/layout.gds: $(ROOT)/build/dprf/rotlay_dprf8.gds
	$(call LOG,$@,cp $< $@)
$(B)/base/layout.gds: $(RES)/6_final.gds
	$(call LOG,$@,$(PY) $(CMP)/scripts/normalize_gds.py $< $@)
$(B)/util70/layout.gds: $(RES70)/6_final.gds
	$(call LOG,$@,$(PY) $(CMP)/scripts/normalize_gds.py $< $@)
$(B)/base/tribuf.txt: $(RES)/6_final.gds
	$(call LOG,$@,$(PY) $(CMP)/scripts/check_tribuf.py $(RES)/6_final.v rotlay_dprf8 8 $(call KITLIB,$(C_IMPL)) | tee $@)
$(B)/util70/tribuf.txt: $(RES70)/6_final.gds
	$(call LOG,$@,$(PY) $(CMP)/scripts/check_tribuf.py $(RES70)/6_final.v rotlay_dprf8 8 $(call KITLIB,$(C_IMPL)) | tee $@)
$(B)/%/audit.json: $(B)/%/layout.gds $(ROTLAY)
	$(call LOG,$@,$(PY) $(CMP)/scripts/audit.py $(ROTLAY) $< rotlay_dprf8 $@)
$(B)/%/rc.spice: $(B)/%/layout.gds $(CMP)/scripts/extract.sh $(CMP)/scripts/extract.tcl
	$(call LOG,$@,$(CMP)/scripts/extract.sh $< rotlay_dprf8 $@ $(B)/$*/ext 8)
$(B)/%/geom.json: $(B)/%/layout.gds $(CMP)/scripts/geom.py
	$(call LOG,$@,cd $(ROOT) && $(PY) $(CMP)/scripts/geom.py $< rotlay_dprf8 $@ --lef $(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef)
define SIM_RULE
$(B)/%/sim_$(1).json: $(B)/%/rc.spice $(HERE)/sim_dprf.py $(CMP)/scripts/sim.py
	$$(call LOG,$$@,$(PY) $(HERE)/sim_dprf.py $$< $(1) $$@ --work $(B)/$$*/sim || [ $$$$? = 3 ])
endef
$(foreach c,$(C_DELAY),$(eval $(call SIM_RULE,$(c))))

report: $(ROOT)/reports/compare.md
$(ROOT)/reports/compare.md: $(foreach s,$(SIDES),$(foreach f,$(MEAS),$(B)/$(s)/$(f))) $(B)/base/tribuf.txt $(B)/util70/tribuf.txt \
                            $(CMP)/scripts/report.py $(CMP)/scripts/report_dprf.py
	$(PY) $(CMP)/scripts/report_dprf.py --build $(B) --out $@

# ---- fast mode (CI) ----------------------------------------------------------------
F := $(B)/fast
fast:
	@mkdir -p $(F)
	@iverilog -g2012 -DNO_KEEPER -DDUT=rotlay_dprf8 -o $(F)/equiv.vvp $(ROOT)/macro/tb_dprf.v $(HERE)/rotlay_dprf_cmp.v $(ROOT)/macro/rotlay_dprf_behav.v
	@vvp -n $(F)/equiv.vvp > $(F)/equiv.txt; grep -q ', 0 mismatches' $(F)/equiv.txt && echo "PASS fast dprf: baseline RTL equals the behaviour ($$(grep checks $(F)/equiv.txt))"
	@sed 's/if (WE) rf\[WA\] <= WD;/if (WE) rf[WA ^ 3'"'"'d1] <= WD;/' $(HERE)/rotlay_dprf_cmp.v > $(F)/mutant.v
	@! cmp -s $(HERE)/rotlay_dprf_cmp.v $(F)/mutant.v || { echo "FAIL fast dprf: the mutant was not made"; exit 1; }
	@iverilog -g2012 -DNO_KEEPER -DDUT=rotlay_dprf8 -o $(F)/mutant.vvp $(ROOT)/macro/tb_dprf.v $(F)/mutant.v $(ROOT)/macro/rotlay_dprf_behav.v
	@if vvp -n $(F)/mutant.vvp > $(F)/mutant.txt 2>&1; then echo "FAIL fast dprf: mutant RTL (write address bit 0 flipped) passed the bench"; exit 1; \
	  else echo "PASS fast dprf: mutant RTL fails the bench ($$(grep -m1 MISMATCH $(F)/mutant.txt | cut -c1-90))"; fi
	@rm -rf $(F)/hook; mkdir -p $(F)/hook; ( cd $(F)/hook && $(MAKE) $(ORFS_ARGS) synth > synth.log 2>&1 ) || { tail -20 $(F)/hook/synth.log; exit 1; }
	@$(PY) $(CMP)/scripts/check_tribuf.py $(F)/hook/results/sky130hd/rotlay_dprf8/base/1_2_yosys.v rotlay_dprf8 8 $(call KITLIB,$(C_IMPL))
