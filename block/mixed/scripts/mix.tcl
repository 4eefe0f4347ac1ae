# Where every instance of the routed block sits: one line "<master> <x um> <y um> <orient>"
# (block/mixed/scripts/mix_check.py reads them).  Environment: MX_ODB, MX_OUT.
read_db $::env(MX_ODB)
set f [open $::env(MX_OUT) w]
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
foreach inst [[ord::get_db_block] getInsts] {
  set loc [$inst getLocation]
  puts $f "[[$inst getMaster] getName] [expr {[lindex $loc 0] / double($dbu)}] [expr {[lindex $loc 1] / double($dbu)}] [$inst getOrient]"
}
close $f
