* rotlay_sd__o21ai_1: Y = !((A1 | A2) & B1). Written by hand from docs/leaves.md.
* rotlay_sd sizes (docs/leaves.md): n at W=0.65u, p at W=1.0u (the dense row's strips).
.SUBCKT rotlay_sd__o21ai_1 A1 A2 B1 VGND VNB VPB VPWR Y
* pull-down: B1 from Y to n1, then (A1 || A2) from n1 to VGND
MN0 Y B1 n1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN1 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
* pull-up: (A1 under A2) in parallel with B1
MP0 Y A1 p1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP1 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP2 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
