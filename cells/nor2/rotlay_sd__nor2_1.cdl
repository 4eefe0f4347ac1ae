* rotlay_sd__nor2_1: 2-input NOR, written by hand from the circuit.
* rotlay_sd sizes (docs/leaves.md): the p stack at W=1.0u, the dense row's p strip.
.SUBCKT rotlay_sd__nor2_1 A B VGND VNB VPB VPWR Y
* pull-down: A and B in parallel
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
* pull-up: A over B in series
MP0 Y A x VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP1 x B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
