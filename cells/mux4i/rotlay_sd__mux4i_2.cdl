* rotlay_sd__mux4i_2: dual-rail inverting 4:1 mux, drive 2, Y = !A[{S1,S0}],
* assumes S0_B = !S0 and S1_B = !S1. Written by hand from docs/leaves.md.
* rotlay_sd sizes (docs/leaves.md): every transmission gate 0.42u / 0.42u (each one split column
* in the dense row); the output inverter as rotlay_sc.
.SUBCKT rotlay_sd__mux4i_2 A0 A1 A2 A3 S0 S0_B S1 S1_B VGND VNB VPB VPWR Y
* first level: TG(A0,m01; S0_B,S0), TG(A1,m01; S0,S0_B), TG(A2,m23; S0_B,S0), TG(A3,m23; S0,S0_B)
MN0 m01 S0_B A0 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 m01 S0 A0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MN1 m01 S0 A1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP1 m01 S0_B A1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MN2 m23 S0_B A2 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP2 m23 S0 A2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MN3 m23 S0 A3 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP3 m23 S0_B A3 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* second level: TG(m01,m; S1_B,S1), TG(m23,m; S1,S1_B)
MN4 m S1_B m01 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP4 m S1 m01 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MN5 m S1 m23 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP5 m S1_B m23 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* inv(m->Y), two fingers
MN6 Y m VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN7 Y m VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP6 Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP7 Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
