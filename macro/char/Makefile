# Macro timing models of rotlay_dp<W>, W in WIDTHS (the top Makefile's MACRO_LIB_WIDTHS).  Work files under build/mchar*/
#   make -C macro/char lib         characterise every macro-liberty corner of tech/sky130/corners.txt
#                                  -> lib/rotlay_dp<W>__<corner>.lib
#   make -C macro/char check       every A arc (rise and fall source of every shift distance) at a
#                                  random point re-simulated by its own bench (<= 5 %, seed
#                                  printed; SEED=... repeats one), plus the halved-delay Liberty
#                                  that must be caught
#   make -C macro/char sta         OpenSTA: read_liberty without warnings, link and time sta_top.v
#   make -C macro/char sta-damage  a Liberty with a bad related_pin must FAIL sta_check.sh
#   make -C macro/char test        check + sta + sta-damage (what CI runs; ~2-3 min on 2 cores a width)
# WIDTHS: the top Makefile's MACRO_LIB_WIDTHS.  check re-simulates every A source arc of the
# first width at every corner, and one drawn with the seed of each wider one (CHECK_ARCS_WIDE).
# JOBS=N parallel ngspice runs for lib (default: all cores).  Every step prints its time.
PY    ?= /usr/bin/python3
JOBS  ?= $(shell nproc)
HERE  := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT  := $(abspath $(HERE)../..)
WIDTHS ?= $(shell sed -n "s/^MACRO_LIB_WIDTHS := //p" $(ROOT)/Makefile)
CHECK_ARCS_WIDE ?= 1
STA_W := $(ROOT)/build/mchar_sta
# the impl corner's Liberty (tech/sky130/corners.txt) is the one damaged for sta-damage
IMPL   := $(shell $(PY) $(ROOT)/flow/corners.py one impl || echo __bad_corner_table__)
ifneq ($(filter __bad_corner_table__,$(IMPL)),)
$(error tech/sky130/corners.txt is bad, see the message above)
endif
IMPL_LIB := $(ROOT)/lib/rotlay_dp8__$(IMPL).lib
TIME   = t0=$$(date +%s); $(1); rc=$$?; echo "[macro/char $(2): $$(( $$(date +%s) - t0 )) s]"; exit $$rc

.PHONY: lib check sta sta-damage test

lib:
	@for w in $(WIDTHS); do ( $(call TIME,$(PY) $(HERE)mchar.py lib --width $$w --jobs $(JOBS),lib rotlay_dp$$w) ) || exit 1; done

SEED ?=
check:
	@first=$(firstword $(WIDTHS)); for w in $(WIDTHS); do a=""; [ $$w = $$first ] || a="--arcs $(CHECK_ARCS_WIDE)"; \
	  ( $(call TIME,$(HERE)check --width $$w $$a --damage-demo $(if $(SEED),--seed $(SEED)),check rotlay_dp$$w) ) || exit 1; done

sta:
	@for w in $(WIDTHS); do ( $(call TIME,$(HERE)sta_check.sh --width $$w,sta rotlay_dp$$w) ) || exit 1; done

sta-damage:
	@mkdir -p $(STA_W)/damaged
	@sed '0,/related_pin : "A0\[0\] /s//related_pin : "A9[0] /' $(IMPL_LIB) > $(STA_W)/damaged/rotlay_dp8__bad_related_pin.lib
	@cmp -s $(IMPL_LIB) $(STA_W)/damaged/rotlay_dp8__bad_related_pin.lib && { echo "FAIL sta-damage: sed changed nothing"; exit 1; } || true
	@if $(HERE)sta_check.sh $(STA_W)/damaged/rotlay_dp8__bad_related_pin.lib; then echo "MISSED sta-damage: a bad related_pin passed"; exit 1; \
	 else echo "CAUGHT sta-damage: related_pin A0[0] -> A9[0] fails sta_check.sh"; fi

test: check sta sta-damage
