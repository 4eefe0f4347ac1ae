# The layer RC of the kit's metal stack, where it lies in the sky130hd platform: ORFS sources
# $PLATFORM_DIR/setRC.tcl by name (detail_place.tcl), so this file only points there.
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
