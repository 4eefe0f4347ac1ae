* rotlay_sd__einvn_1: tri-state inverter, Z = !TE_B ? !A : 'z.
* Written by hand from docs/leaves.md; the enable devices sit next to the output.
* rotlay_sd sizes (docs/leaves.md): devices that drive nothing outside the cell at W=0.42u.
.SUBCKT rotlay_sd__einvn_1 A TE_B VGND VNB VPB VPWR Z
* inv(TE_B->te)
MN0 te TE_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 te TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* n stack: Z-[te]-x-[A]-VGND
MN1 Z te x VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN2 x A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
* p stack: Z-[TE_B]-y-[A]-VPWR
MP1 Z TE_B y VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP2 y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
