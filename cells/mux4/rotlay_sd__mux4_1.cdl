* rotlay_sd__mux4_1: dual-rail 4:1 mux, Y = A[{S1,S0}], assumes S0_B = !S0, S1_B = !S1.
* Written by hand from docs/leaves.md.
* rotlay_sd sizes (docs/leaves.md): devices that drive nothing outside the cell at W=0.42u.
.SUBCKT rotlay_sd__mux4_1 A0 A1 A2 A3 S0 S0_B S1 S1_B VGND VNB VPB VPWR Y
* inv(A0->a0b)
MN0 a0b A0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 a0b A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* inv(A1->a1b)
MN1 a1b A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP1 a1b A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* inv(A2->a2b)
MN2 a2b A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP2 a2b A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* inv(A3->a3b)
MN3 a3b A3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP3 a3b A3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* TG(a0b,m01; n gate S0_B, p gate S0)
MN4 m01 S0_B a0b VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP4 m01 S0 a0b VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* TG(a1b,m01; n gate S0, p gate S0_B)
MN5 m01 S0 a1b VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP5 m01 S0_B a1b VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* TG(a2b,m23; n gate S0_B, p gate S0)
MN6 m23 S0_B a2b VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP6 m23 S0 a2b VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* TG(a3b,m23; n gate S0, p gate S0_B)
MN7 m23 S0 a3b VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP7 m23 S0_B a3b VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* TG(m01,m; n gate S1_B, p gate S1)
MN8 m S1_B m01 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP8 m S1 m01 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* TG(m23,m; n gate S1, p gate S1_B)
MN9 m S1 m23 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP9 m S1_B m23 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* inv(m->Y)
MN10 Y m VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP10 Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
