* rotlay_sd__tie_1: constant outputs HI = 1 and LO = 0 without a gate on a supply rail.
* Written by hand from docs/leaves.md.
* rotlay_sd sizes (docs/leaves.md): as rotlay_sc.
.SUBCKT rotlay_sd__tie_1 HI LO VGND VNB VPB VPWR
* diode-connected nfet: holds its own gate g near VGND
MN0 g g VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
* pfet with gate g pulls HI to VPWR
MP0 HI g VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
* nfet with gate HI pulls LO to VGND
MN1 LO HI VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
.ENDS
