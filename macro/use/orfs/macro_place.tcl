# Fixed placement of the hard macro (ORFS MACRO_PLACEMENT_TCL).  The location is chosen
# so that the macro origin sits on the platform's met2 (x pitch 0.46) and met3 (y pitch
# 0.68) track grids and on a row boundary (2.72): its pins lie on those tracks relative
# to its origin.  ROTLAY_MACRO_X/Y (um) override it.
set x 55.20
set y 38.08
if {[info exists ::env(ROTLAY_MACRO_X)]} { set x $::env(ROTLAY_MACRO_X) }
if {[info exists ::env(ROTLAY_MACRO_Y)]} { set y $::env(ROTLAY_MACRO_Y) }
place_macro -macro_name u_dp -location [list $x $y] -orientation R0 -exact
set inst [[ord::get_db_block] findInst u_dp]
$inst setPlacementStatus FIRM
puts "rotlay_use: u_dp ([[$inst getMaster] getName]) at [$inst getLocation] [$inst getOrient] [$inst getPlacementStatus]"
