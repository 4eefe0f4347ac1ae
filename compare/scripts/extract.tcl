# Magic RC extraction for compare/ (both sides, the same commands):
# flat netlist with extracted R (extresist) and C (coupling included) for ngspice.
# Env: X_GDS (abs), X_CELL, X_OUT (abs .spice: Magic's own RC netlist, which extract.sh
# rewrites), X_OUT_C (abs: the C-only netlist), X_WORK (abs dir for .ext files; also the
# cwd, where ext2sim writes the node aliases <cell>.al).
crashbackups stop
gds readonly true
gds read $::env(X_GDS)
load $::env(X_CELL) -silent
select top cell
extract path $::env(X_WORK)
extract do all
extract all
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice scale off
ext2spice cthresh 0
ext2spice rthresh 0
# Before extresist, from the same .ext files: every capacitor once, and Magic's node
# aliases.  extresist counts coupling capacitance twice (Magic issue #550), so
# flow/rc_conserve.py puts this C-only capacitance on its resistor network instead.
ext2spice extresist off
ext2spice -p $::env(X_WORK) -o $::env(X_OUT_C)
ext2sim alias on
ext2sim -p $::env(X_WORK) -o $::env(X_WORK)/nodes.sim
extresist tolerance 10
extresist all
ext2spice extresist on
ext2spice -p $::env(X_WORK) -o $::env(X_OUT)
quit -noprompt
