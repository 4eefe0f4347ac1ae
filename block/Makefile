# rotlay_blk: a block that uses every rotlay_sc row cell, from Verilog to signed-off GDS.
#   make -C block            the flow (block/run): synthesis, OpenROAD, sign-off, reports/block.md
#   make -C block selftest   damages the flow's outputs and checks that each check fails
#   make -C block NPROC=2    on two worker threads
# Outputs in build/block/ (never committed), report in reports/block.md + reports/block.png.
NPROC ?= $(shell nproc)

.PHONY: all block selftest clean
all: block

block:
	@./run --jobs $(NPROC)

selftest:
	@./selftest

clean:
	rm -rf ../build/block ../build/block_exp
