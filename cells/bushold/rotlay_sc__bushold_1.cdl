* rotlay_sc__bushold_1: bus keeper on A (inout). Written by hand from docs/leaves.md.
.SUBCKT rotlay_sc__bushold_1 A VGND VNB VPB VPWR
* inv(A->X), 0.42 / 0.42 (it drives only the keeper gates)
MN0 X A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* weak feedback n: A-[X]-k1-[X]-k2-[X]-k3-[X]-k4-[X]-VGND, every device 0.42
* (five in series: the held 0 must yield to the two series 1.00 um hvt pfets of ebufn_1)
MN1 A X k1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MN2 k1 X k2 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MN3 k2 X k3 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MN4 k3 X k4 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MN5 k4 X VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
* weak feedback p: A-[X]-j1-[X]-j2-[X]-VPWR, every device 0.42
MP1 A X j1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MP2 j1 X j2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MP3 j2 X VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
.ENDS
