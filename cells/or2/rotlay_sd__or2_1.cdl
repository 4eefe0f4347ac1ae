* rotlay_sd__or2_1: X = A | B (NOR2 and an inverter). Written by hand from docs/leaves.md.
* rotlay_sd sizes (docs/leaves.md): as rotlay_sc.
.SUBCKT rotlay_sd__or2_1 A B VGND VNB VPB VPWR X
* nor(A,B->nb): parallel nfets 0.42, series pfets 1.00
MN0 nb A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MN1 nb B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 nb A p1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP1 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
* inv(nb->X)
MN2 X nb VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP2 X nb VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
