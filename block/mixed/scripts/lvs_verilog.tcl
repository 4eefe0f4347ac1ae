# The routed netlist with supplies, for LVS: read the final database, write the Verilog
# with power pins, cells without devices (the kit's taps and fillers, our fillers) left
# out as the extraction has none.  Environment: LV_ODB, LV_OUT, LV_REMOVE.
read_db $::env(LV_ODB)
write_verilog -include_pwr_gnd -remove_cells $::env(LV_REMOVE) $::env(LV_OUT)
