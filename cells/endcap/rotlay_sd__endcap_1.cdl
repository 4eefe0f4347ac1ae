* rotlay_sd__endcap_1: row end cell (2 sites): rails, nwell and implants; no devices.
.SUBCKT rotlay_sd__endcap_1 VGND VNB VPB VPWR
.ENDS
