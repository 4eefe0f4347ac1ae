* rotlay_sd__wckdrv_1: write word-clock driver (an integrated clock gate with both output
* rails): WE is latched while CLK = 0; WCK = CLK & WE(latched), WCK_B = !WCK.
* Written by hand from docs/leaves.md.
* rotlay_sd sizes (docs/leaves.md): the clock inverter, the enable latch and its keeper
* drive nothing outside the cell: W=0.42u; the NAND's nfets 0.65u (the dense row's n strip).
.SUBCKT rotlay_sd__wckdrv_1 CLK VGND VNB VPB VPWR WCK WCK_B WE
* c1 = !CLK
MN0 c1 CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 c1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* enable latch: transmission gate WE -> en, open while CLK = 0
MN1 en c1 WE VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP1 en CLK WE VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* inverter en -> enz
MN2 enz en VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP2 enz en VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* keeper: clocked inverter enz -> en, on while CLK = 1
MN3 en CLK k1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MN4 k1 enz VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP3 en c1 k2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MP4 k2 enz VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* WCK_B = nand(CLK, en)
MN5 WCK_B CLK n1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN6 n1 en VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP5 WCK_B CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP6 WCK_B en VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
* WCK = inv(WCK_B), two fingers
MN7 WCK WCK_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN8 WCK WCK_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP7 WCK WCK_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP8 WCK WCK_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
