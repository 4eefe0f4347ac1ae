* rotlay_sd__mux2i_1: dual-rail inverting 2:1 mux, Y = !(S ? A1 : A0), assumes S_B = !S.
* Written by hand from docs/leaves.md.
* rotlay_sd sizes (docs/leaves.md): devices that drive nothing outside the cell at W=0.42u.
.SUBCKT rotlay_sd__mux2i_1 A0 A1 S S_B VGND VNB VPB VPWR Y
* TG(A0,m; n gate S_B, p gate S)
MN0 m S_B A0 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 m S A0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* TG(A1,m; n gate S, p gate S_B)
MN1 m S A1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP1 m S_B A1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* inv(m->Y)
MN2 Y m VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP2 Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
