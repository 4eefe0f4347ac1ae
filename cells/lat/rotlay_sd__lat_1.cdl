* rotlay_sd__lat_1: level-sensitive latch with a dual-rail gate (G_B = !G assumed), the
* register file's bit: transparent while G = 1, Q_N = !D; holds while G = 0.
* Written by hand from docs/leaves.md.
* rotlay_sd sizes (docs/leaves.md): the transmission gate and the keeper drive nothing
* outside the cell: W=0.42u; the inverter st -> Q_N (it drives the read port) 0.65u / 1.0u.
.SUBCKT rotlay_sd__lat_1 D G G_B Q_N VGND VNB VPB VPWR
* transmission gate D -> st, open while G = 1
MN0 st G D VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 st G_B D VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* inverter st -> Q_N
MN1 Q_N st VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP1 Q_N st VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
* keeper: clocked inverter Q_N -> st, on while G = 0
MN2 st G_B k1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MN3 k1 Q_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP2 st G k2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MP3 k2 Q_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
.ENDS
