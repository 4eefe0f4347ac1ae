# rchar: the rotlay_sc characteriser.  All outputs under build/char/, Liberty in lib/.
#   make -C char validate   kit inv_1/mux2_1/ebufn_1 with our benches vs the kit Liberty
#   make -C char lib        all our cells with a GDS, every Liberty corner of tech/sky130/corners.txt
#                           -> lib/<library>__<corner>.lib (rotlay_sc today)
#   make -C char check      every arc of every cell re-simulated at a random point (<= 5 %, seed
#                           printed; SEED=... repeats one), and every power table smooth
#   make -C char bench      the fast method against the slow reference (reports/char-bench.md)
#   make -C char sta        OpenSTA read_liberty of both files, no warnings allowed
#   make -C char diff-fast  regenerate inv_1 + tap, compare with the committed Liberty
#   make -C char diff-full  regenerate everything, compare whole files
#   make -C char damage     show that check / sta / diff / smoothness fail on damaged copies
#   make -C char vs_hd      reports/vs_hd.md (our leaves beside their nearest hd cells)
#   make -C char test       check + sta + diff-fast + damage (what CI should run)
# JOBS=N limits the parallel ngspice runs (default: all cores).
PY    ?= /usr/bin/python3
JOBS  ?= $(shell nproc)
HERE  := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

.PHONY: validate lib check sta diff-fast diff-full damage vs_hd test bench
SEED  ?=
BENCH_RUNS ?= 3

validate:
	$(PY) $(HERE)validate.py --jobs $(JOBS)

lib:
	$(PY) $(HERE)charlib.py --jobs $(JOBS)

check:
	$(PY) $(HERE)check_resim.py --jobs $(JOBS) $(if $(SEED),--seed $(SEED))
	$(PY) $(HERE)power_smooth.py

bench:
	$(PY) $(HERE)char_bench.py --jobs $(JOBS) --runs $(BENCH_RUNS)

sta:
	$(HERE)sta_check.sh

diff-fast:
	$(PY) $(HERE)lib_diff.py --mode fast --jobs $(JOBS)

diff-full:
	$(PY) $(HERE)lib_diff.py --mode full --jobs $(JOBS)

damage:
	$(PY) $(HERE)damage.py

vs_hd:
	$(PY) $(HERE)vs_hd.py --jobs $(JOBS)

test: check sta diff-fast damage
