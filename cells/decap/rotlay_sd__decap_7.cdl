* rotlay_sd__decap_7: decoupling capacitor, 7 sites: MOS capacitors between the supplies whose
* gates come from an internal tie (no gate on a supply rail). Written by hand from docs/leaves.md.
* rotlay_sd sizes (docs/leaves.md): n capacitor 0.65u (the strip); the tie pfet and
* the p capacitor 0.42u (their split hi/lo columns need both gate rows).
.SUBCKT rotlay_sd__decap_7 VGND VNB VPB VPWR
* tie: diode-connected nfet holds lo near VGND; a pfet with gate lo pulls hi to VPWR
MN0 lo lo VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 hi lo VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* n capacitor: two nfets in series from VGND back to VGND, gates on hi
MN1 VGND hi c1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN2 c1 hi VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
* p capacitor: two pfets in series from VPWR back to VPWR, gates on lo
MP1 VPWR lo c2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MP2 c2 lo VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
.ENDS
