* rotlay_sd__a31oi_1: Y = !((A1 & A2 & A3) | B1). Written by hand from docs/leaves.md.
* rotlay_sd sizes (docs/leaves.md): n at W=0.65u, p at W=1.0u (the dense row's strips).
.SUBCKT rotlay_sd__a31oi_1 A1 A2 A3 B1 VGND VNB VPB VPWR Y
* pull-down: (A1 over A2 over A3) in parallel with B1
MN0 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN1 n1 A2 n2 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN2 n2 A3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN3 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
* pull-up: (A1 || A2 || A3) from VPWR to p1, then B1 from p1 to Y
MP0 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP1 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP2 p1 A3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP3 Y B1 p1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
