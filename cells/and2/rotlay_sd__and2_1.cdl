* rotlay_sd__and2_1: X = A & B (NAND2 and an inverter). Written by hand from docs/leaves.md.
* rotlay_sd sizes (docs/leaves.md): as rotlay_sc.
.SUBCKT rotlay_sd__and2_1 A B VGND VNB VPB VPWR X
* nand(A,B->nb): series nfets, parallel pfets, all 0.65
MN0 nb A n1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP0 nb A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
MP1 nb B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.65u L=0.15u
* inv(nb->X)
MN2 X nb VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP2 X nb VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
