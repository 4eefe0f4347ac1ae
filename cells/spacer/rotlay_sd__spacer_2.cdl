* rotlay_sd__spacer_2: filler (2 sites): rails, nwell and implants; no devices.
.SUBCKT rotlay_sd__spacer_2 VGND VNB VPB VPWR
.ENDS
