* rotlay_sd__nand3_1: 3-input NAND, Y = !(A & B & C). Written by hand from docs/leaves.md.
* rotlay_sd sizes (docs/leaves.md): the n stack at W=0.65u, the dense row's n strip.
.SUBCKT rotlay_sd__nand3_1 A B C VGND VNB VPB VPWR Y
* pull-down: A over B over C in series
MN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN1 n1 B n2 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN2 n2 C VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
* pull-up: A, B, C in parallel
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP2 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
