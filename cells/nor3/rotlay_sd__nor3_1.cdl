* rotlay_sd__nor3_1: 3-input NOR, Y = !(A | B | C). Written by hand from docs/leaves.md.
* rotlay_sd sizes (docs/leaves.md): the p stack at W=1.0u, the dense row's p strip.
.SUBCKT rotlay_sd__nor3_1 A B C VGND VNB VPB VPWR Y
* pull-down: A, B, C in parallel
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN2 Y C VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
* pull-up: A under B under C in series (C at VPWR)
MP0 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP1 p1 B p2 VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP2 p2 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
