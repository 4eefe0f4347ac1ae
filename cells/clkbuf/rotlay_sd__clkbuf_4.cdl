* rotlay_sd__clkbuf_4: clock buffer X = A, drive 4, balanced rise and fall (0.65 nfet per
* two 1.255 hvt pfet fingers). Written by hand from docs/leaves.md.
* rotlay_sd sizes (docs/leaves.md): stage 1 nfets 0.42u, pfets 0.65u;
* stage 2 nfets 0.65u, pfets 1.0u (the dense row's p strip).
.SUBCKT rotlay_sd__clkbuf_4 A VGND VNB VPB VPWR X
* stage 1: A -> ab, 2 nfets and 4 pfets
MN0 ab A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MN1 ab A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MP1 ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MP2 ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MP3 ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
* stage 2: ab -> X, 4 nfets and 8 pfets
MN2 X ab VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN3 X ab VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN4 X ab VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN5 X ab VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP4 X ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP5 X ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP6 X ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP7 X ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP8 X ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP9 X ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP10 X ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP11 X ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
