* rotlay_sd__clkbuf_1: clock buffer X = A with balanced rise and fall: every stage is one
* 0.65 nfet against two 1.255 hvt pfet fingers. Written by hand from docs/leaves.md.
* rotlay_sd sizes (docs/leaves.md): stage 1 nfet 0.42u, two 0.65u pfet fingers;
* stage 2 nfet 0.65u, two 1.0u pfet fingers (the dense row's p strip).
.SUBCKT rotlay_sd__clkbuf_1 A VGND VNB VPB VPWR X
* stage 1: A -> ab
MN0 ab A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MP1 ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
* stage 2: ab -> X
MN1 X ab VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP2 X ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP3 X ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
