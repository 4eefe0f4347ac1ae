* rotlay_sd__tap_1: well tap; no devices. The p tap joins VGND to the substrate and
* the n tap joins VPWR to the nwell.
.SUBCKT rotlay_sd__tap_1 VGND VPWR
.ENDS
