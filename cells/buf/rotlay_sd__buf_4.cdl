* rotlay_sd__buf_4: buffer X = A, written by hand from docs/leaves.md.
* rotlay_sd sizes (docs/leaves.md): devices that drive nothing outside the cell at W=0.42u.
.SUBCKT rotlay_sd__buf_4 A VGND VNB VPB VPWR X
* stage 1: inv(A->n1) x2 fingers
MN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* stage 2: inv(n1->X) x4 fingers
MN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN4 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN5 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP5 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
