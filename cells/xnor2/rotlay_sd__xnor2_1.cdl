* rotlay_sd__xnor2_1: Y = !(A ^ B) as Y = !((A | B) & !(A & B)): a NAND2 into an O21AI.
* Written by hand from docs/leaves.md.
* rotlay_sd sizes (docs/leaves.md): the NAND's nfets at W=0.42u (they drive only nd),
* its pfets at 1.0u; the O21AI at the strips, n 0.65u, p 1.0u.
.SUBCKT rotlay_sd__xnor2_1 A B VGND VNB VPB VPWR Y
* nand(A,B->nd)
MN0 nd A n0 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MN1 n0 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 nd A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP1 nd B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
* o21ai(A,B,nd->Y): nd then (A || B) down; (A under B) || nd up
MN2 Y nd n1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN3 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN4 n1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP2 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP3 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP4 Y nd VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
