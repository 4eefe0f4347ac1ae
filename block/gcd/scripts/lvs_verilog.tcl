# The routed gcd with supplies, flat, for LVS (block/gcd/run, step lvs):
#   openroad -no_init -exit lvs_verilog.tcl
# Environment: LV_TLEF, LV_LEFS (cell LEFs), LV_DEF (6_final.def), LV_OUT, LV_REMOVE (cells
# without devices, left out as the extraction has none).
# From the DEF, not the final database: the database keeps the synthesis hierarchy
# (OPENROAD_HIERARCHICAL in the stock gcd config) and its Verilog then puts the supplies of a
# submodule on nets of its own, and an escaped port name (\CO[15]) that netgen misreads.
read_lef $::env(LV_TLEF)
foreach l $::env(LV_LEFS) { read_lef $l }
read_def $::env(LV_DEF)
write_verilog -include_pwr_gnd -remove_cells $::env(LV_REMOVE) $::env(LV_OUT)
