# rchar: the characteriser of our libraries.  All outputs under build/char/, Liberty in lib/.
# LIBRARIES: the libraries lib, check, sta and diff-* treat (default: every row template's).
#   make -C char validate   kit inv_1/mux2_1/ebufn_1 with our benches vs the kit Liberty
#   make -C char lib        all our cells with a GDS, every Liberty corner of tech/sky130/corners.txt
#                           -> lib/<library>__<corner>.lib
#   make -C char check      every delay timing group of every cell re-simulated at the fixed table
#                           points of char/points.txt (<= 5 %; reports/resim.md), every constraint
#                           group of the cells with state at those of char/constraint_points.txt
#                           (check_constraints.py: passes at the entry + M, fails at - M), and every
#                           power table smooth
#   make -C char score SEED=N  a score, not a check: points drawn with the seed, exit 0 whatever
#   make -C char bench      the fast method against the slow reference (reports/char-bench.md)
#   make -C char sta        OpenSTA read_liberty of both files, no warnings allowed
#   make -C char diff-fast  regenerate inv_1 + tap + lat_1, compare with the committed Liberty
#   make -C char diff-full  regenerate everything, compare whole files
#   make -C char damage     show that check / sta / diff / smoothness fail on damaged copies
#   make -C char vs_hd      reports/vs_hd.md (our leaves beside their nearest hd cells)
#   make -C char test       check + sta + diff-fast + damage (what CI should run)
# JOBS=N limits the parallel ngspice runs (default: all cores).
PY    ?= /usr/bin/python3
JOBS  ?= $(shell nproc)
HERE  := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT  := $(abspath $(HERE)..)/
# every row template's library (tech/sky130/stdcell*.txt): every stick is a cell of each
LIBRARIES ?= $(shell sed -n 's/^library[[:space:]]*\([^[:space:]\#]*\).*/\1/p' $(ROOT)tech/sky130/stdcell*.txt | sort -u)
IMPL   = $(shell $(PY) $(ROOT)flow/corners.py list --use impl)

.PHONY: validate lib check score sta diff-fast diff-full damage vs_hd test bench
SEED  ?=
BENCH_RUNS ?= 3

validate:
	$(PY) $(HERE)validate.py --jobs $(JOBS)

lib:
	@for l in $(LIBRARIES); do $(PY) $(HERE)charlib.py --library $$l --jobs $(JOBS) || exit 1; done

comma := ,
empty :=
space := $(empty) $(empty)
# the fixed points of char/points.txt (delay groups) and char/constraint_points.txt (setup, hold,
# recovery, removal, min_pulse_width); a missed point is listed (reports/resim.md, a row of
# `make targets`), an undecided one or a gap in either list fails
check:
	@$(PY) $(HERE)check_resim.py --library $(subst $(space),$(comma),$(strip $(LIBRARIES))) --jobs $(JOBS) \
	  --report $(ROOT)reports/resim.md --listed
	@$(PY) $(HERE)check_constraints.py --library $(subst $(space),$(comma),$(strip $(LIBRARIES))) --jobs $(JOBS) \
	  --report $(ROOT)reports/resim.md --listed
	$(PY) $(HERE)power_smooth.py

# a score, not a check: points drawn with SEED (required), `score: K of M points within 5 %`,
# every miss printed, exit 0 whatever it finds; nothing in `make test` runs it
score:
	@test -n "$(SEED)" || { echo "make -C char score: give SEED=N (the draw's seed)"; exit 2; }
	@$(PY) $(HERE)check_resim.py --library $(subst $(space),$(comma),$(strip $(LIBRARIES))) --jobs $(JOBS) \
	  --score --seed $(SEED)

bench:
	$(PY) $(HERE)char_bench.py --jobs $(JOBS) --runs $(BENCH_RUNS)

sta:
	LIBRARIES="$(LIBRARIES)" $(HERE)sta_check.sh

diff-fast:
	@for l in $(LIBRARIES); do $(PY) $(HERE)lib_diff.py --library $$l --mode fast --jobs $(JOBS) || exit 1; done

diff-full:
	@for l in $(LIBRARIES); do $(PY) $(HERE)lib_diff.py --library $$l --mode full --jobs $(JOBS) || exit 1; done

# the fixed entries of char/damages.txt halved (both libraries, every corner); the other damages
# in the impl corner's file of every library
damage:
	$(PY) $(HERE)damage.py --jobs $(JOBS)

vs_hd:
	$(PY) $(HERE)vs_hd.py --jobs $(JOBS)

test: check sta diff-fast damage
