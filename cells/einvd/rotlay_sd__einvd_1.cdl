* rotlay_sd__einvd_1: tri-state inverter with a dual-rail enable (E_B = !E assumed), the
* register file's read port: Z = E ? !A : 'z. Written by hand from docs/leaves.md.
* rotlay_sd sizes (docs/leaves.md): as rotlay_sc (n 0.65u, p 1.0u; E and E_B on a column each).
.SUBCKT rotlay_sd__einvd_1 A E E_B VGND VNB VPB VPWR Z
* n stack: Z-[E]-n1-[A]-VGND
MN0 Z E n1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
* p stack: Z-[E_B]-p1-[A]-VPWR
MP0 Z E_B p1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
