* rotlay_sd__ebufn_1: tri-state buffer, Z = !TE_B ? A : 'z.
* Written by hand from docs/leaves.md; the enable devices sit next to the output.
* rotlay_sd sizes (docs/leaves.md): as rotlay_sc (0.42 inverters would cost width steps, a site).
.SUBCKT rotlay_sd__ebufn_1 A TE_B VGND VNB VPB VPWR Z
* inv(A->ab)
MN0 ab A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP0 ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
* inv(TE_B->te)
MN1 te TE_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP1 te TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
* n stack: Z-[te]-x-[ab]-VGND
MN2 Z te x VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN3 x ab VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
* p stack: Z-[TE_B]-y-[ab]-VPWR
MP2 Z TE_B y VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP3 y ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
