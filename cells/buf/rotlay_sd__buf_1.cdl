* rotlay_sd__buf_1: buffer X = A, written by hand from docs/leaves.md.
* rotlay_sd sizes (docs/leaves.md): both stages 0.52u / 0.79u (no width step: the narrower cell).
.SUBCKT rotlay_sd__buf_1 A VGND VNB VPB VPWR X
* stage 1: inv(A->n1) x1
MN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.52u L=0.15u
MP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.79u L=0.15u
* stage 2: inv(n1->X) x1
MN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.52u L=0.15u
MP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.79u L=0.15u
.ENDS
