# Macro timing models of rotlay_dp<W>, W in WIDTHS (the top Makefile's MACRO_LIB_WIDTHS).  Work files under build/mchar*/
#   make -C macro/char lib         characterise every macro-liberty corner of tech/sky130/corners.txt
#                                  -> lib/rotlay_dp<W>__<corner>.lib
#   make -C macro/char check       the fixed list macro/char/arcs.txt (committed data: A source arcs,
#                                  the slowest S, SH, OE_N enable and disable arcs of every width and
#                                  corner, each at a fixed table point) re-simulated by check's own
#                                  benches; PASS / MISS (outside 5 %, a listed miss: reports/macro-resim.md,
#                                  `make targets`) / FAIL (undecided: fails); plus the halved-delay
#                                  Liberty whose passing points must all MISS
#   make -C macro/char list        write arcs.txt from the committed Liberty, once (then commit it; it
#                                  refuses an existing list: a point that misses stays on it)
#   make -C macro/char score SEED=N  a score, not a check: points drawn with the seed N (required) re-simulated,
#                                  `score: K of M points within 5 %` and every miss; exit 0 whatever it finds;
#                                  nothing in test (or the gate) runs it
#   make -C macro/char sta         OpenSTA: read_liberty without warnings, link and time sta_top.v
#   make -C macro/char sta-damage  a Liberty with a bad related_pin must FAIL sta_check.sh
#   make -C macro/char test        check + sta + sta-damage (what CI runs)
# JOBS=N parallel ngspice runs (and extractions) for lib, check and score (default: all cores).
# Every step prints its time.
PY    ?= /usr/bin/python3
JOBS  ?= $(shell nproc)
HERE  := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT  := $(abspath $(HERE)../..)
WIDTHS ?= $(shell sed -n "s/^MACRO_LIB_WIDTHS := //p" $(ROOT)/Makefile)
STA_W := $(ROOT)/build/mchar_sta
# the impl corner's Liberty (tech/sky130/corners.txt) is the one damaged for sta-damage
IMPL   := $(shell $(PY) $(ROOT)/flow/corners.py one impl || echo __bad_corner_table__)
ifneq ($(filter __bad_corner_table__,$(IMPL)),)
$(error tech/sky130/corners.txt is bad, see the message above)
endif
IMPL_LIB := $(ROOT)/lib/rotlay_dp8__$(IMPL).lib
TIME   = t0=$$(date +%s); $(1); rc=$$?; echo "[macro/char $(2): $$(( $$(date +%s) - t0 )) s]"; exit $$rc

.PHONY: lib check list score sta sta-damage test

lib:
	@for w in $(WIDTHS); do ( $(call TIME,$(PY) $(HERE)mchar.py lib --width $$w --jobs $(JOBS),lib rotlay_dp$$w) ) || exit 1; done

check:
	@( $(call TIME,$(HERE)check --widths "$(WIDTHS)" --jobs $(JOBS) --damage-demo,check $(WIDTHS:%=rotlay_dp%)) )

list:
	@$(HERE)check --write-list --widths "$(WIDTHS)"

# a score, not a check: exit 0 whatever it finds (SEED has no default: nothing draws one)
score:
	@[ -n "$(SEED)" ] || { echo "make -C macro/char score: SEED=N is required"; exit 2; }
	@( $(call TIME,$(HERE)check --score "$(SEED)" --widths "$(WIDTHS)" --jobs $(JOBS),score seed $(SEED)) )

sta:
	@for w in $(WIDTHS); do ( $(call TIME,$(HERE)sta_check.sh --width $$w,sta rotlay_dp$$w) ) || exit 1; done

sta-damage:
	@mkdir -p $(STA_W)/damaged
	@sed '0,/related_pin : "A0\[0\] /s//related_pin : "A9[0] /' $(IMPL_LIB) > $(STA_W)/damaged/rotlay_dp8__bad_related_pin.lib
	@cmp -s $(IMPL_LIB) $(STA_W)/damaged/rotlay_dp8__bad_related_pin.lib && { echo "FAIL sta-damage: sed changed nothing"; exit 1; } || true
	@if $(HERE)sta_check.sh $(STA_W)/damaged/rotlay_dp8__bad_related_pin.lib; then echo "MISSED sta-damage: a bad related_pin passed"; exit 1; \
	 else echo "CAUGHT sta-damage: related_pin A0[0] -> A9[0] fails sta_check.sh"; fi

test: check sta sta-damage
