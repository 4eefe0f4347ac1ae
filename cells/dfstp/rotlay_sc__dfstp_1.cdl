* rotlay_sc__dfstp_1: positive-edge D flip-flop with an active-low asynchronous set: Q = D at the
* rising edge of CLK while SET_B = 1, Q = 1 while SET_B = 0 (the kit's dfstp function).
* Transmission-gate master-slave; the set acts through a NAND in the master and in the slave
* keeper. Written from the schematic in docs/leaves.md, not derived from the layout.
.SUBCKT rotlay_sc__dfstp_1 CLK D Q SET_B VGND VNB VPB VPWR
* local clocks: c1 = !CLK, c2 = CLK
MN0 c1 CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP0 c1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MN1 c2 c1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP1 c2 c1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
* input inverter: dn = !D
MN2 dn D VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP2 dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
* master: transmission gate dn -> ma, open while CLK = 0
MN3 ma c1 dn VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP3 ma c2 dn VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
* master NAND(ma, SET_B) -> mz (a set forces mz = 1)
MN4 mz ma k5 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN12 k5 SET_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP4 mz ma VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP12 mz SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
* master keeper: clocked inverter mz -> ma, on while CLK = 1 (pull-up: the mz device next to ma,
* the clock device next to VPWR)
MN5 ma c2 k1 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN6 k1 mz VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP6 ma mz k2 VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP5 k2 c1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
* slave: transmission gate mz -> sa, open while CLK = 1
MN7 sa c2 mz VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP7 sa c1 mz VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
* slave inverter sa -> sz
MN8 sz sa VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP8 sz sa VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
* slave keeper: clocked NAND(sz, SET_B) -> sa, on while CLK = 0 (a set writes sa = 1); pull-down
* sa-[SET_B]-[sz]-[c1]-VGND, pull-up two branches of a clock pfet each: sa-[c2]-[sz]-VPWR and
* sa-[c2]-[SET_B]-VPWR
MN13 sa SET_B k3 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN10 k3 sz k6 VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MN9 k6 c1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP9 sa c2 k4 VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP10 k4 sz VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP14 sa c2 k7 VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
MP13 k7 SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
* output inverter sz -> Q
MN11 Q sz VGND VNB sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u
MP11 Q sz VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0u L=0.15u
.ENDS
