* rotlay_sd__xor2_1: X = A ^ B as X = !((A & B) | !(A | B)): a NOR2 into an A21OI.
* Written by hand from docs/leaves.md.
* rotlay_sd sizes (docs/leaves.md): the NOR's pfets at W=0.42u (they drive only nr);
* its nfets keep 0.65u; the A21OI at the strips, n 0.65u, p 1.0u.
.SUBCKT rotlay_sd__xor2_1 A B VGND VNB VPB VPWR X
* nor(A,B->nr)
MN0 nr A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN1 nr B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP0 nr A p0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MP1 p0 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* a21oi(A,B,nr->X): (A over B) || nr down; (A || B) then nr up
MN2 X A n1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN3 n1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN4 X nr VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP2 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP3 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP4 X nr p1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
