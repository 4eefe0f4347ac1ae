* rotlay_sd__nand2_1: 2-input NAND, written by hand from the circuit.
* rotlay_sd sizes (docs/leaves.md): the n stack at W=0.65u, the dense row's n strip.
.SUBCKT rotlay_sd__nand2_1 A B VGND VNB VPB VPWR Y
* pull-down: A over B in series
MN0 Y A x VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN1 x B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
* pull-up: A and B in parallel
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
