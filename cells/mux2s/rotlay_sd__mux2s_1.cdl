* rotlay_sd__mux2s_1: single-rail 2:1 mux, Y = S ? A1 : A0 (mux2_1 + select inverter).
* Written by hand from docs/leaves.md.
* rotlay_sd sizes (docs/leaves.md): devices that drive nothing outside the cell at W=0.42u.
.SUBCKT rotlay_sd__mux2s_1 A0 A1 S VGND VNB VPB VPWR Y
* inv(S->s_b)
MN0 s_b S VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 s_b S VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* inv(A0->a0b)
MN1 a0b A0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP1 a0b A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* inv(A1->a1b)
MN2 a1b A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP2 a1b A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* TG(a0b,m; n gate s_b, p gate S)
MN3 m s_b a0b VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP3 m S a0b VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* TG(a1b,m; n gate S, p gate s_b)
MN4 m S a1b VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP4 m s_b a1b VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* inv(m->Y)
MN5 Y m VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP5 Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
