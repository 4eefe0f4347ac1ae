* rotlay_sd__spacer_1: filler (1 site): rails, nwell and implants; no devices.
.SUBCKT rotlay_sd__spacer_1 VGND VNB VPB VPWR
.ENDS
