* rotlay_sd__dfrtp_1: positive-edge D flip-flop with an active-low asynchronous reset: Q = D at the
* rising edge of CLK while RESET_B = 1, Q = 0 while RESET_B = 0 (the kit's dfrtp function).
* Transmission-gate master-slave; the reset acts through a NAND in the master keeper and in the
* slave. Written from the schematic in docs/leaves.md, not derived from the layout.
* rotlay_sd sizes (docs/leaves.md): every device but the output inverter drives nothing
* outside the cell: W=0.42u, but the input inverter's nfet 0.65u (its pin access, docs/leaves.md);
* the output inverter sz -> Q 0.65u / 1.0u.
.SUBCKT rotlay_sd__dfrtp_1 CLK D Q RESET_B VGND VNB VPB VPWR
* local clocks: c1 = !CLK, c2 = CLK
MN0 c1 CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP0 c1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MN1 c2 c1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP1 c2 c1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* input inverter: dn = !D
MN2 dn D VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP2 dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* master: transmission gate dn -> ma, open while CLK = 0
MN3 ma c1 dn VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP3 ma c2 dn VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* master inverter ma -> mz
MN4 mz ma VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP4 mz ma VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* master keeper: clocked NAND(mz, RESET_B) -> ma, on while CLK = 1 (a reset writes ma = 1)
MN5 ma c2 k1 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MN6 k1 mz k5 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MN12 k5 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP5 ma c1 k2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MP6 k2 mz VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MP12 k2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* slave: transmission gate mz -> sa, open while CLK = 1
MN7 sa c2 mz VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP7 sa c1 mz VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* slave NAND(sa, RESET_B) -> sz (a reset forces sz = 1, Q = 0)
MN8 sz sa k6 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MN13 k6 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP8 sz sa VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MP13 sz RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* slave keeper: clocked inverter sz -> sa, on while CLK = 0 (pull-up: the sz device next to sa,
* the clock device next to VPWR)
MN9 sa c1 k3 VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MN10 k3 sz VGND VNB sky130_fd_pr__nfet_01v8 W=0.42u L=0.15u
MP10 sa sz k4 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
MP9 k4 c2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42u L=0.15u
* output inverter sz -> Q
MN11 Q sz VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP11 Q sz VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
