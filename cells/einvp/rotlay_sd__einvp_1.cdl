* rotlay_sd__einvp_1: tri-state inverter, Z = TE ? !A : 'z.
* Written by hand from docs/leaves.md; the enable devices sit next to the output.
* rotlay_sd sizes (docs/leaves.md): devices that drive nothing outside the cell at W=0.42u.
.SUBCKT rotlay_sd__einvp_1 A TE VGND VNB VPB VPWR Z
* inv(TE->te_b)
MN0 te_b TE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 te_b TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* n stack: Z-[TE]-x-[A]-VGND
MN1 Z TE x VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN2 x A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
* p stack: Z-[te_b]-y-[A]-VPWR
MP1 Z te_b y VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP2 y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
