* rotlay_sd__inv_1: static CMOS inverter, written by hand from the circuit.
* rotlay_sd sizes (docs/leaves.md): as rotlay_sc, the drive fits the dense row's strips.
.SUBCKT rotlay_sd__inv_1 A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
