* rotlay_sd__mux2is_1: single-rail inverting 2:1 mux, Y = !(S ? A1 : A0)
* (mux2i_1 + select inverter). Written by hand from docs/leaves.md.
* rotlay_sd sizes (docs/leaves.md): devices that drive nothing outside the cell at W=0.42u.
.SUBCKT rotlay_sd__mux2is_1 A0 A1 S VGND VNB VPB VPWR Y
* inv(S->s_b)
MN0 s_b S VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 s_b S VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* TG(A0,m; n gate s_b, p gate S)
MN1 m s_b A0 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP1 m S A0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* TG(A1,m; n gate S, p gate s_b)
MN2 m S A1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP2 m s_b A1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* inv(m->Y)
MN3 Y m VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP3 Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
