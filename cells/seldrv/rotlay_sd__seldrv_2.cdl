* rotlay_sd__seldrv_2: select driver, drive 2, X = A, X_B = !A.
* Written by hand from docs/leaves.md.
* rotlay_sd sizes (docs/leaves.md): as rotlay_sc (every stage drives an output or sets the
* delay match of X against X_B).
.SUBCKT rotlay_sd__seldrv_2 A VGND VNB VPB VPWR X X_B
* X_B: inv(A->X_B) x3 fingers
MN0 X_B A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN1 X_B A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN2 X_B A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP0 X_B A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP1 X_B A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP2 X_B A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
* X stage 1: inv(A->n1) x1
MN3 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP3 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
* X stage 2: inv(n1->X) x6 fingers
MN4 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN5 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN6 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN7 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN8 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN9 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP5 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP6 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP7 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP8 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP9 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
