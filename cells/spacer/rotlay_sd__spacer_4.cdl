* rotlay_sd__spacer_4: filler (4 sites): rails, nwell and implants; no devices.
.SUBCKT rotlay_sd__spacer_4 VGND VNB VPB VPWR
.ENDS
