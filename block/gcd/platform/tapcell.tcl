# Well taps and end caps of the dense library (block/gcd/platform/config.mk names them from the
# LEF): end caps at both ends of every row, taps at the distance the sky130hd platform's own
# tapcell.tcl uses for the kit's rows (the latch-up rule), read from that file where it lies.
set kit [open $::env(FLOW_HOME)/platforms/sky130hd/tapcell.tcl]
set text [read $kit]
close $kit
if {![regexp -- {-distance\s+([0-9.]+)} $text -> distance]} {
  error "platform rotlay_sd: no -distance in the sky130hd platform's tapcell.tcl"
}
tapcell \
  -distance $distance \
  -tapcell_master "$::env(TAP_CELL_NAME)" \
  -endcap_master "$::env(ENDCAP_CELL_NAME)"
