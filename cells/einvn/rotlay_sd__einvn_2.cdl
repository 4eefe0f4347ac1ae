* rotlay_sd__einvn_2: tri-state inverter, drive 2, Z = !TE_B ? !A : 'z.
* Written by hand from docs/leaves.md; the enable devices sit next to the output.
* rotlay_sd sizes (docs/leaves.md): the TE inverter 0.42u (it drives only te); the enable pfets
* 0.42u (their split te/TE_B columns need both gate rows); the rest as rotlay_sc.
.SUBCKT rotlay_sd__einvn_2 A TE_B VGND VNB VPB VPWR Z
* inv(TE_B->te)
MN0 te TE_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 te TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* n stack Z-[te]-x-[A]-VGND, two fingers (the x nodes of the fingers are one net)
MN1 Z te x VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN2 Z te x VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN3 x A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN4 x A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
* p stack Z-[TE_B]-y-[A]-VPWR, two fingers
MP1 Z TE_B y VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MP2 Z TE_B y VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MP3 y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP4 y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
