// rotlay_dprf8: structural netlist of rotlay_sc leaves, written by `rotlay assemble` from
// macro/slice_dprf.txt (width 8). The behaviour it must have is macro/rotlay_dprf_behav.v.
`timescale 1ns/1ps
module rotlay_dprf8 (A0, A1, A2, A3, S, SH, OE_N, CLK, WE, WA, WD, RA, RE_N, Y
`ifdef USE_POWER_PINS
  , VPWR, VGND
`endif
);
  input [7:0] A0;
  input [7:0] A1;
  input [7:0] A2;
  input [7:0] A3;
  input [1:0] S;
  input [2:0] SH;
  input OE_N;
  input CLK;
  input WE;
  input [2:0] WA;
  input [7:0] WD;
  input [2:0] RA;
  input RE_N;
  output [7:0] Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND;
`else
  supply1 VPWR;
  supply0 VGND;
`endif
  wire ckm;
  wire ckmb;
  wire [7:0] mq_n;
  wire oe_buf;
  wire [7:0] opn;
  wire [7:0] q0_n;
  wire [7:0] q1_n;
  wire [7:0] q2_n;
  wire [7:0] q3_n;
  wire [7:0] q4_n;
  wire [7:0] q5_n;
  wire [7:0] q6_n;
  wire [7:0] q7_n;
  wire [7:0] r2;
  wire [7:0] r3;
  wire ran0;
  wire ran1;
  wire ran2;
  wire re0;
  wire re1;
  wire re2;
  wire re3;
  wire re4;
  wire re5;
  wire re6;
  wire re7;
  wire reb0;
  wire reb1;
  wire reb2;
  wire reb3;
  wire reb4;
  wire reb5;
  wire reb6;
  wire reb7;
  wire rh_n0;
  wire rh_n1;
  wire rh_n2;
  wire rh_n3;
  wire rh_n4;
  wire rh_n5;
  wire rh_n6;
  wire rh_n7;
  wire s0;
  wire s0_b;
  wire s1;
  wire s1_b;
  wire sh0;
  wire sh0_b;
  wire sh1;
  wire sh1_b;
  wire sh2;
  wire sh2_b;
  wire wan0;
  wire wan1;
  wire wan2;
  wire wck0;
  wire wck1;
  wire wck2;
  wire wck3;
  wire wck4;
  wire wck5;
  wire wck6;
  wire wck7;
  wire wckb0;
  wire wckb1;
  wire wckb2;
  wire wckb3;
  wire wckb4;
  wire wckb5;
  wire wckb6;
  wire wckb7;
  wire [7:0] wdl;
  wire wen;
  wire wh_n0;
  wire wh_n1;
  wire wh_n2;
  wire wh_n3;
  wire wh_n4;
  wire wh_n5;
  wire wh_n6;
  wire wh_n7;
  wire wsel0;
  wire wsel1;
  wire wsel2;
  wire wsel3;
  wire wsel4;
  wire wsel5;
  wire wsel6;
  wire wsel7;
  wire Y_0_io;
  tran (Y[0], Y_0_io);
  wire Y_1_io;
  tran (Y[1], Y_1_io);
  wire Y_2_io;
  tran (Y[2], Y_2_io);
  wire Y_3_io;
  tran (Y[3], Y_3_io);
  wire Y_4_io;
  tran (Y[4], Y_4_io);
  wire Y_5_io;
  tran (Y[5], Y_5_io);
  wire Y_6_io;
  tran (Y[6], Y_6_io);
  wire Y_7_io;
  tran (Y[7], Y_7_io);
  rotlay_sc__endcap_1 b0_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b0_sel (.A0(A0[0]), .A1(A1[0]), .A2(A2[0]), .A3(A3[0]), .S0(s0), .S0_B(s0_b), .S1(s1), .S1_B(s1_b), .Y(opn[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b0_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b0_rot (.A0(opn[0]), .A1(opn[7]), .A2(opn[6]), .A3(opn[5]), .S0(sh0), .S0_B(sh0_b), .S1(sh1), .S1_B(sh1_b), .Y(r2[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b0_sh2 (.A0(r2[0]), .A1(r2[4]), .S(sh2), .S_B(sh2_b), .Y(r3[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b0_drv (.A(r3[0]), .TE_B(oe_buf), .Z(Y_0_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b0_hold (.A(Y_0_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b0_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b0_w0 (.D(wdl[0]), .G(wck0), .G_B(wckb0), .Q_N(q0_n[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b0_r0 (.A(q0_n[0]), .E(re0), .E_B(reb0), .Z(Y_0_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b0_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b0_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b0_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b0_w1 (.D(wdl[0]), .G(wck1), .G_B(wckb1), .Q_N(q1_n[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b0_r1 (.A(q1_n[0]), .E(re1), .E_B(reb1), .Z(Y_0_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b0_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b0_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b0_w2 (.D(wdl[0]), .G(wck2), .G_B(wckb2), .Q_N(q2_n[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b0_r2 (.A(q2_n[0]), .E(re2), .E_B(reb2), .Z(Y_0_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b0_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b0_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b0_w3 (.D(wdl[0]), .G(wck3), .G_B(wckb3), .Q_N(q3_n[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b0_r3 (.A(q3_n[0]), .E(re3), .E_B(reb3), .Z(Y_0_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b0_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b0_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b0_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b0_w4 (.D(wdl[0]), .G(wck4), .G_B(wckb4), .Q_N(q4_n[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b0_r4 (.A(q4_n[0]), .E(re4), .E_B(reb4), .Z(Y_0_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b0_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b0_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b0_w5 (.D(wdl[0]), .G(wck5), .G_B(wckb5), .Q_N(q5_n[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b0_r5 (.A(q5_n[0]), .E(re5), .E_B(reb5), .Z(Y_0_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b0_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b0_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b0_w6 (.D(wdl[0]), .G(wck6), .G_B(wckb6), .Q_N(q6_n[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b0_r6 (.A(q6_n[0]), .E(re6), .E_B(reb6), .Z(Y_0_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b0_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b0_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b0_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b0_w7 (.D(wdl[0]), .G(wck7), .G_B(wckb7), .Q_N(q7_n[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b0_r7 (.A(q7_n[0]), .E(re7), .E_B(reb7), .Z(Y_0_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b0_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b0_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b0_mst (.D(WD[0]), .G(ckmb), .G_B(ckm), .Q_N(mq_n[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b0_col (.A(mq_n[0]), .Y(wdl[0])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b0_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b1_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b1_sel (.A0(A0[1]), .A1(A1[1]), .A2(A2[1]), .A3(A3[1]), .S0(s0), .S0_B(s0_b), .S1(s1), .S1_B(s1_b), .Y(opn[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b1_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b1_rot (.A0(opn[1]), .A1(opn[0]), .A2(opn[7]), .A3(opn[6]), .S0(sh0), .S0_B(sh0_b), .S1(sh1), .S1_B(sh1_b), .Y(r2[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b1_sh2 (.A0(r2[1]), .A1(r2[5]), .S(sh2), .S_B(sh2_b), .Y(r3[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b1_drv (.A(r3[1]), .TE_B(oe_buf), .Z(Y_1_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b1_hold (.A(Y_1_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b1_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b1_w0 (.D(wdl[1]), .G(wck0), .G_B(wckb0), .Q_N(q0_n[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b1_r0 (.A(q0_n[1]), .E(re0), .E_B(reb0), .Z(Y_1_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b1_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b1_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b1_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b1_w1 (.D(wdl[1]), .G(wck1), .G_B(wckb1), .Q_N(q1_n[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b1_r1 (.A(q1_n[1]), .E(re1), .E_B(reb1), .Z(Y_1_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b1_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b1_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b1_w2 (.D(wdl[1]), .G(wck2), .G_B(wckb2), .Q_N(q2_n[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b1_r2 (.A(q2_n[1]), .E(re2), .E_B(reb2), .Z(Y_1_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b1_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b1_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b1_w3 (.D(wdl[1]), .G(wck3), .G_B(wckb3), .Q_N(q3_n[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b1_r3 (.A(q3_n[1]), .E(re3), .E_B(reb3), .Z(Y_1_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b1_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b1_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b1_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b1_w4 (.D(wdl[1]), .G(wck4), .G_B(wckb4), .Q_N(q4_n[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b1_r4 (.A(q4_n[1]), .E(re4), .E_B(reb4), .Z(Y_1_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b1_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b1_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b1_w5 (.D(wdl[1]), .G(wck5), .G_B(wckb5), .Q_N(q5_n[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b1_r5 (.A(q5_n[1]), .E(re5), .E_B(reb5), .Z(Y_1_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b1_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b1_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b1_w6 (.D(wdl[1]), .G(wck6), .G_B(wckb6), .Q_N(q6_n[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b1_r6 (.A(q6_n[1]), .E(re6), .E_B(reb6), .Z(Y_1_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b1_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b1_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b1_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b1_w7 (.D(wdl[1]), .G(wck7), .G_B(wckb7), .Q_N(q7_n[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b1_r7 (.A(q7_n[1]), .E(re7), .E_B(reb7), .Z(Y_1_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b1_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b1_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b1_mst (.D(WD[1]), .G(ckmb), .G_B(ckm), .Q_N(mq_n[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b1_col (.A(mq_n[1]), .Y(wdl[1])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b1_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b2_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b2_sel (.A0(A0[2]), .A1(A1[2]), .A2(A2[2]), .A3(A3[2]), .S0(s0), .S0_B(s0_b), .S1(s1), .S1_B(s1_b), .Y(opn[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b2_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b2_rot (.A0(opn[2]), .A1(opn[1]), .A2(opn[0]), .A3(opn[7]), .S0(sh0), .S0_B(sh0_b), .S1(sh1), .S1_B(sh1_b), .Y(r2[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b2_sh2 (.A0(r2[2]), .A1(r2[6]), .S(sh2), .S_B(sh2_b), .Y(r3[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b2_drv (.A(r3[2]), .TE_B(oe_buf), .Z(Y_2_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b2_hold (.A(Y_2_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b2_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b2_w0 (.D(wdl[2]), .G(wck0), .G_B(wckb0), .Q_N(q0_n[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b2_r0 (.A(q0_n[2]), .E(re0), .E_B(reb0), .Z(Y_2_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b2_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b2_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b2_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b2_w1 (.D(wdl[2]), .G(wck1), .G_B(wckb1), .Q_N(q1_n[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b2_r1 (.A(q1_n[2]), .E(re1), .E_B(reb1), .Z(Y_2_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b2_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b2_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b2_w2 (.D(wdl[2]), .G(wck2), .G_B(wckb2), .Q_N(q2_n[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b2_r2 (.A(q2_n[2]), .E(re2), .E_B(reb2), .Z(Y_2_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b2_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b2_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b2_w3 (.D(wdl[2]), .G(wck3), .G_B(wckb3), .Q_N(q3_n[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b2_r3 (.A(q3_n[2]), .E(re3), .E_B(reb3), .Z(Y_2_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b2_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b2_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b2_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b2_w4 (.D(wdl[2]), .G(wck4), .G_B(wckb4), .Q_N(q4_n[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b2_r4 (.A(q4_n[2]), .E(re4), .E_B(reb4), .Z(Y_2_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b2_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b2_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b2_w5 (.D(wdl[2]), .G(wck5), .G_B(wckb5), .Q_N(q5_n[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b2_r5 (.A(q5_n[2]), .E(re5), .E_B(reb5), .Z(Y_2_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b2_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b2_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b2_w6 (.D(wdl[2]), .G(wck6), .G_B(wckb6), .Q_N(q6_n[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b2_r6 (.A(q6_n[2]), .E(re6), .E_B(reb6), .Z(Y_2_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b2_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b2_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b2_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b2_w7 (.D(wdl[2]), .G(wck7), .G_B(wckb7), .Q_N(q7_n[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b2_r7 (.A(q7_n[2]), .E(re7), .E_B(reb7), .Z(Y_2_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b2_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b2_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b2_mst (.D(WD[2]), .G(ckmb), .G_B(ckm), .Q_N(mq_n[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b2_col (.A(mq_n[2]), .Y(wdl[2])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b2_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b3_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b3_sel (.A0(A0[3]), .A1(A1[3]), .A2(A2[3]), .A3(A3[3]), .S0(s0), .S0_B(s0_b), .S1(s1), .S1_B(s1_b), .Y(opn[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b3_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b3_rot (.A0(opn[3]), .A1(opn[2]), .A2(opn[1]), .A3(opn[0]), .S0(sh0), .S0_B(sh0_b), .S1(sh1), .S1_B(sh1_b), .Y(r2[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b3_sh2 (.A0(r2[3]), .A1(r2[7]), .S(sh2), .S_B(sh2_b), .Y(r3[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b3_drv (.A(r3[3]), .TE_B(oe_buf), .Z(Y_3_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b3_hold (.A(Y_3_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b3_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b3_w0 (.D(wdl[3]), .G(wck0), .G_B(wckb0), .Q_N(q0_n[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b3_r0 (.A(q0_n[3]), .E(re0), .E_B(reb0), .Z(Y_3_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b3_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b3_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b3_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b3_w1 (.D(wdl[3]), .G(wck1), .G_B(wckb1), .Q_N(q1_n[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b3_r1 (.A(q1_n[3]), .E(re1), .E_B(reb1), .Z(Y_3_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b3_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b3_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b3_w2 (.D(wdl[3]), .G(wck2), .G_B(wckb2), .Q_N(q2_n[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b3_r2 (.A(q2_n[3]), .E(re2), .E_B(reb2), .Z(Y_3_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b3_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b3_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b3_w3 (.D(wdl[3]), .G(wck3), .G_B(wckb3), .Q_N(q3_n[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b3_r3 (.A(q3_n[3]), .E(re3), .E_B(reb3), .Z(Y_3_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b3_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b3_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b3_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b3_w4 (.D(wdl[3]), .G(wck4), .G_B(wckb4), .Q_N(q4_n[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b3_r4 (.A(q4_n[3]), .E(re4), .E_B(reb4), .Z(Y_3_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b3_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b3_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b3_w5 (.D(wdl[3]), .G(wck5), .G_B(wckb5), .Q_N(q5_n[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b3_r5 (.A(q5_n[3]), .E(re5), .E_B(reb5), .Z(Y_3_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b3_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b3_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b3_w6 (.D(wdl[3]), .G(wck6), .G_B(wckb6), .Q_N(q6_n[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b3_r6 (.A(q6_n[3]), .E(re6), .E_B(reb6), .Z(Y_3_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b3_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b3_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b3_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b3_w7 (.D(wdl[3]), .G(wck7), .G_B(wckb7), .Q_N(q7_n[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b3_r7 (.A(q7_n[3]), .E(re7), .E_B(reb7), .Z(Y_3_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b3_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b3_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b3_mst (.D(WD[3]), .G(ckmb), .G_B(ckm), .Q_N(mq_n[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b3_col (.A(mq_n[3]), .Y(wdl[3])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b3_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b4_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b4_sel (.A0(A0[4]), .A1(A1[4]), .A2(A2[4]), .A3(A3[4]), .S0(s0), .S0_B(s0_b), .S1(s1), .S1_B(s1_b), .Y(opn[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b4_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b4_rot (.A0(opn[4]), .A1(opn[3]), .A2(opn[2]), .A3(opn[1]), .S0(sh0), .S0_B(sh0_b), .S1(sh1), .S1_B(sh1_b), .Y(r2[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b4_sh2 (.A0(r2[4]), .A1(r2[0]), .S(sh2), .S_B(sh2_b), .Y(r3[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b4_drv (.A(r3[4]), .TE_B(oe_buf), .Z(Y_4_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b4_hold (.A(Y_4_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b4_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b4_w0 (.D(wdl[4]), .G(wck0), .G_B(wckb0), .Q_N(q0_n[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b4_r0 (.A(q0_n[4]), .E(re0), .E_B(reb0), .Z(Y_4_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b4_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b4_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b4_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b4_w1 (.D(wdl[4]), .G(wck1), .G_B(wckb1), .Q_N(q1_n[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b4_r1 (.A(q1_n[4]), .E(re1), .E_B(reb1), .Z(Y_4_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b4_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b4_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b4_w2 (.D(wdl[4]), .G(wck2), .G_B(wckb2), .Q_N(q2_n[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b4_r2 (.A(q2_n[4]), .E(re2), .E_B(reb2), .Z(Y_4_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b4_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b4_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b4_w3 (.D(wdl[4]), .G(wck3), .G_B(wckb3), .Q_N(q3_n[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b4_r3 (.A(q3_n[4]), .E(re3), .E_B(reb3), .Z(Y_4_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b4_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b4_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b4_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b4_w4 (.D(wdl[4]), .G(wck4), .G_B(wckb4), .Q_N(q4_n[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b4_r4 (.A(q4_n[4]), .E(re4), .E_B(reb4), .Z(Y_4_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b4_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b4_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b4_w5 (.D(wdl[4]), .G(wck5), .G_B(wckb5), .Q_N(q5_n[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b4_r5 (.A(q5_n[4]), .E(re5), .E_B(reb5), .Z(Y_4_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b4_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b4_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b4_w6 (.D(wdl[4]), .G(wck6), .G_B(wckb6), .Q_N(q6_n[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b4_r6 (.A(q6_n[4]), .E(re6), .E_B(reb6), .Z(Y_4_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b4_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b4_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b4_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b4_w7 (.D(wdl[4]), .G(wck7), .G_B(wckb7), .Q_N(q7_n[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b4_r7 (.A(q7_n[4]), .E(re7), .E_B(reb7), .Z(Y_4_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b4_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b4_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b4_mst (.D(WD[4]), .G(ckmb), .G_B(ckm), .Q_N(mq_n[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b4_col (.A(mq_n[4]), .Y(wdl[4])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b4_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b5_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b5_sel (.A0(A0[5]), .A1(A1[5]), .A2(A2[5]), .A3(A3[5]), .S0(s0), .S0_B(s0_b), .S1(s1), .S1_B(s1_b), .Y(opn[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b5_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b5_rot (.A0(opn[5]), .A1(opn[4]), .A2(opn[3]), .A3(opn[2]), .S0(sh0), .S0_B(sh0_b), .S1(sh1), .S1_B(sh1_b), .Y(r2[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b5_sh2 (.A0(r2[5]), .A1(r2[1]), .S(sh2), .S_B(sh2_b), .Y(r3[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b5_drv (.A(r3[5]), .TE_B(oe_buf), .Z(Y_5_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b5_hold (.A(Y_5_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b5_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b5_w0 (.D(wdl[5]), .G(wck0), .G_B(wckb0), .Q_N(q0_n[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b5_r0 (.A(q0_n[5]), .E(re0), .E_B(reb0), .Z(Y_5_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b5_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b5_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b5_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b5_w1 (.D(wdl[5]), .G(wck1), .G_B(wckb1), .Q_N(q1_n[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b5_r1 (.A(q1_n[5]), .E(re1), .E_B(reb1), .Z(Y_5_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b5_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b5_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b5_w2 (.D(wdl[5]), .G(wck2), .G_B(wckb2), .Q_N(q2_n[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b5_r2 (.A(q2_n[5]), .E(re2), .E_B(reb2), .Z(Y_5_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b5_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b5_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b5_w3 (.D(wdl[5]), .G(wck3), .G_B(wckb3), .Q_N(q3_n[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b5_r3 (.A(q3_n[5]), .E(re3), .E_B(reb3), .Z(Y_5_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b5_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b5_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b5_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b5_w4 (.D(wdl[5]), .G(wck4), .G_B(wckb4), .Q_N(q4_n[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b5_r4 (.A(q4_n[5]), .E(re4), .E_B(reb4), .Z(Y_5_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b5_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b5_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b5_w5 (.D(wdl[5]), .G(wck5), .G_B(wckb5), .Q_N(q5_n[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b5_r5 (.A(q5_n[5]), .E(re5), .E_B(reb5), .Z(Y_5_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b5_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b5_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b5_w6 (.D(wdl[5]), .G(wck6), .G_B(wckb6), .Q_N(q6_n[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b5_r6 (.A(q6_n[5]), .E(re6), .E_B(reb6), .Z(Y_5_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b5_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b5_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b5_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b5_w7 (.D(wdl[5]), .G(wck7), .G_B(wckb7), .Q_N(q7_n[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b5_r7 (.A(q7_n[5]), .E(re7), .E_B(reb7), .Z(Y_5_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b5_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b5_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b5_mst (.D(WD[5]), .G(ckmb), .G_B(ckm), .Q_N(mq_n[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b5_col (.A(mq_n[5]), .Y(wdl[5])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b5_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b6_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b6_sel (.A0(A0[6]), .A1(A1[6]), .A2(A2[6]), .A3(A3[6]), .S0(s0), .S0_B(s0_b), .S1(s1), .S1_B(s1_b), .Y(opn[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b6_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b6_rot (.A0(opn[6]), .A1(opn[5]), .A2(opn[4]), .A3(opn[3]), .S0(sh0), .S0_B(sh0_b), .S1(sh1), .S1_B(sh1_b), .Y(r2[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b6_sh2 (.A0(r2[6]), .A1(r2[2]), .S(sh2), .S_B(sh2_b), .Y(r3[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b6_drv (.A(r3[6]), .TE_B(oe_buf), .Z(Y_6_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b6_hold (.A(Y_6_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b6_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b6_w0 (.D(wdl[6]), .G(wck0), .G_B(wckb0), .Q_N(q0_n[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b6_r0 (.A(q0_n[6]), .E(re0), .E_B(reb0), .Z(Y_6_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b6_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b6_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b6_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b6_w1 (.D(wdl[6]), .G(wck1), .G_B(wckb1), .Q_N(q1_n[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b6_r1 (.A(q1_n[6]), .E(re1), .E_B(reb1), .Z(Y_6_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b6_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b6_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b6_w2 (.D(wdl[6]), .G(wck2), .G_B(wckb2), .Q_N(q2_n[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b6_r2 (.A(q2_n[6]), .E(re2), .E_B(reb2), .Z(Y_6_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b6_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b6_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b6_w3 (.D(wdl[6]), .G(wck3), .G_B(wckb3), .Q_N(q3_n[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b6_r3 (.A(q3_n[6]), .E(re3), .E_B(reb3), .Z(Y_6_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b6_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b6_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b6_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b6_w4 (.D(wdl[6]), .G(wck4), .G_B(wckb4), .Q_N(q4_n[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b6_r4 (.A(q4_n[6]), .E(re4), .E_B(reb4), .Z(Y_6_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b6_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b6_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b6_w5 (.D(wdl[6]), .G(wck5), .G_B(wckb5), .Q_N(q5_n[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b6_r5 (.A(q5_n[6]), .E(re5), .E_B(reb5), .Z(Y_6_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b6_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b6_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b6_w6 (.D(wdl[6]), .G(wck6), .G_B(wckb6), .Q_N(q6_n[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b6_r6 (.A(q6_n[6]), .E(re6), .E_B(reb6), .Z(Y_6_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b6_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b6_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b6_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b6_w7 (.D(wdl[6]), .G(wck7), .G_B(wckb7), .Q_N(q7_n[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b6_r7 (.A(q7_n[6]), .E(re7), .E_B(reb7), .Z(Y_6_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b6_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b6_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b6_mst (.D(WD[6]), .G(ckmb), .G_B(ckm), .Q_N(mq_n[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b6_col (.A(mq_n[6]), .Y(wdl[6])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b6_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b7_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux4i_2 b7_sel (.A0(A0[7]), .A1(A1[7]), .A2(A2[7]), .A3(A3[7]), .S0(s0), .S0_B(s0_b), .S1(s1), .S1_B(s1_b), .Y(opn[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b7_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__mux4i_2 b7_rot (.A0(opn[7]), .A1(opn[6]), .A2(opn[5]), .A3(opn[4]), .S0(sh0), .S0_B(sh0_b), .S1(sh1), .S1_B(sh1_b), .Y(r2[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__mux2i_1 b7_sh2 (.A0(r2[7]), .A1(r2[3]), .S(sh2), .S_B(sh2_b), .Y(r3[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvn_2 b7_drv (.A(r3[7]), .TE_B(oe_buf), .Z(Y_7_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__bushold_1 b7_hold (.A(Y_7_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b7_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b7_w0 (.D(wdl[7]), .G(wck0), .G_B(wckb0), .Q_N(q0_n[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b7_r0 (.A(q0_n[7]), .E(re0), .E_B(reb0), .Z(Y_7_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b7_f0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b7_g0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b7_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b7_w1 (.D(wdl[7]), .G(wck1), .G_B(wckb1), .Q_N(q1_n[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b7_r1 (.A(q1_n[7]), .E(re1), .E_B(reb1), .Z(Y_7_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b7_f1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b7_g1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b7_w2 (.D(wdl[7]), .G(wck2), .G_B(wckb2), .Q_N(q2_n[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b7_r2 (.A(q2_n[7]), .E(re2), .E_B(reb2), .Z(Y_7_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b7_f2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b7_g2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b7_w3 (.D(wdl[7]), .G(wck3), .G_B(wckb3), .Q_N(q3_n[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b7_r3 (.A(q3_n[7]), .E(re3), .E_B(reb3), .Z(Y_7_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b7_f3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b7_g3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b7_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b7_w4 (.D(wdl[7]), .G(wck4), .G_B(wckb4), .Q_N(q4_n[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b7_r4 (.A(q4_n[7]), .E(re4), .E_B(reb4), .Z(Y_7_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b7_f4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b7_g4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b7_w5 (.D(wdl[7]), .G(wck5), .G_B(wckb5), .Q_N(q5_n[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b7_r5 (.A(q5_n[7]), .E(re5), .E_B(reb5), .Z(Y_7_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b7_f5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b7_g5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b7_w6 (.D(wdl[7]), .G(wck6), .G_B(wckb6), .Q_N(q6_n[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b7_r6 (.A(q6_n[7]), .E(re6), .E_B(reb6), .Z(Y_7_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b7_f6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b7_g6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 b7_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__lat_1 b7_w7 (.D(wdl[7]), .G(wck7), .G_B(wckb7), .Q_N(q7_n[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__einvd_1 b7_r7 (.A(q7_n[7]), .E(re7), .E_B(reb7), .Z(Y_7_io)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 b7_f7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 b7_g7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__lat_1 b7_mst (.D(WD[7]), .G(ckmb), .G_B(ckm), .Q_N(mq_n[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 b7_col (.A(mq_n[7]), .Y(wdl[7])
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 b7_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 d_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 d_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 d_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 d_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 d_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 d_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__endcap_1 d_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_2 d_ds0 (.A(S[0]), .X(s0), .X_B(s0_b)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_1 d_ds1 (.A(S[1]), .X(s1), .X_B(s1_b)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_2 d_dh0 (.A(SH[0]), .X(sh0), .X_B(sh0_b)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_1 d_dh1 (.A(SH[1]), .X(sh1), .X_B(sh1_b)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_1 d_dh2 (.A(SH[2]), .X(sh2), .X_B(sh2_b)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__buf_4 d_doe (.A(OE_N), .X(oe_buf)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 d_rn0 (.A(rh_n0), .B(RE_N), .Y(re0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 d_ri0 (.A(re0), .Y(reb0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 d_rn1 (.A(rh_n1), .B(RE_N), .Y(re1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 d_ri1 (.A(re1), .Y(reb1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 d_rn2 (.A(rh_n2), .B(RE_N), .Y(re2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 d_ri2 (.A(re2), .Y(reb2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 d_rn3 (.A(rh_n3), .B(RE_N), .Y(re3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 d_ri3 (.A(re3), .Y(reb3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 d_rn4 (.A(rh_n4), .B(RE_N), .Y(re4)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 d_ri4 (.A(re4), .Y(reb4)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 d_rn5 (.A(rh_n5), .B(RE_N), .Y(re5)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 d_ri5 (.A(re5), .Y(reb5)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 d_rn6 (.A(rh_n6), .B(RE_N), .Y(re6)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 d_ri6 (.A(re6), .Y(reb6)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 d_rn7 (.A(rh_n7), .B(RE_N), .Y(re7)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 d_ri7 (.A(re7), .Y(reb7)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__seldrv_1 d_dck (.A(CLK), .X(ckm), .X_B(ckmb)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d_fill0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d_fill1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 d_fill2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d_fill3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d_fill4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 d_fill5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d_fill6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d_fill7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d_fill8 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d_fill9 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 d_fill10 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d_fill11 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d_fill12 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 d_fill13 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 d_fill14 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d_fill15 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d_fill16 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d_fill17 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d_fill18 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 d_fill19 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d_fill20 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d_fill21 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 d_fill22 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 d_fill23 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d_fill24 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d_fill25 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 d_fill26 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 d_fill27 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 d1_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 d1_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 d1_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 d1_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 d1_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 d1_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__endcap_1 d1_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 d1_wc0 (.CLK(CLK), .WCK(wck0), .WCK_B(wckb0), .WE(wsel0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 d1_wc1 (.CLK(CLK), .WCK(wck1), .WCK_B(wckb1), .WE(wsel1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 d1_wc2 (.CLK(CLK), .WCK(wck2), .WCK_B(wckb2), .WE(wsel2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 d1_wc3 (.CLK(CLK), .WCK(wck3), .WCK_B(wckb3), .WE(wsel3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 d1_wc4 (.CLK(CLK), .WCK(wck4), .WCK_B(wckb4), .WE(wsel4)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 d1_wc5 (.CLK(CLK), .WCK(wck5), .WCK_B(wckb5), .WE(wsel5)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 d1_wc6 (.CLK(CLK), .WCK(wck6), .WCK_B(wckb6), .WE(wsel6)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__wckdrv_1 d1_wc7 (.CLK(CLK), .WCK(wck7), .WCK_B(wckb7), .WE(wsel7)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d1_fill0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d1_fill1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d1_fill2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d1_fill3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d1_fill4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 d1_fill5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d1_fill6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d1_fill7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d1_fill8 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d1_fill9 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d1_fill10 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d1_fill11 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d1_fill12 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d1_fill13 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d1_fill14 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d1_fill15 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d1_fill16 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 d1_fill17 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 d1_fill18 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d1_fill19 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d1_fill20 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 d1_fill21 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 d1_fill22 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__endcap_1 d2_end0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__tap_1 d2_tap0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 d2_tap2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 d2_tapa (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 d2_tapb (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__tap_1 d2_tapc (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR)
`endif
  );
  rotlay_sc__endcap_1 d2_end1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 d2_iwe (.A(WE), .Y(wen)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 d2_iwa0 (.A(WA[0]), .Y(wan0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 d2_iwa1 (.A(WA[1]), .Y(wan1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 d2_iwa2 (.A(WA[2]), .Y(wan2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 d2_wd0 (.A(wan0), .B(wan1), .C(wan2), .Y(wh_n0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 d2_ws0 (.A(wh_n0), .B(wen), .Y(wsel0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 d2_ira0 (.A(RA[0]), .Y(ran0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 d2_ira1 (.A(RA[1]), .Y(ran1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__inv_1 d2_ira2 (.A(RA[2]), .Y(ran2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 d2_rd0 (.A(ran0), .B(ran1), .C(ran2), .Y(rh_n0)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 d2_wd1 (.A(WA[0]), .B(wan1), .C(wan2), .Y(wh_n1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 d2_ws1 (.A(wh_n1), .B(wen), .Y(wsel1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 d2_rd1 (.A(RA[0]), .B(ran1), .C(ran2), .Y(rh_n1)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 d2_wd2 (.A(wan0), .B(WA[1]), .C(wan2), .Y(wh_n2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 d2_ws2 (.A(wh_n2), .B(wen), .Y(wsel2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 d2_rd2 (.A(ran0), .B(RA[1]), .C(ran2), .Y(rh_n2)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 d2_wd3 (.A(WA[0]), .B(WA[1]), .C(wan2), .Y(wh_n3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 d2_ws3 (.A(wh_n3), .B(wen), .Y(wsel3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 d2_rd3 (.A(RA[0]), .B(RA[1]), .C(ran2), .Y(rh_n3)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 d2_wd4 (.A(wan0), .B(wan1), .C(WA[2]), .Y(wh_n4)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 d2_ws4 (.A(wh_n4), .B(wen), .Y(wsel4)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 d2_rd4 (.A(ran0), .B(ran1), .C(RA[2]), .Y(rh_n4)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 d2_wd5 (.A(WA[0]), .B(wan1), .C(WA[2]), .Y(wh_n5)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 d2_ws5 (.A(wh_n5), .B(wen), .Y(wsel5)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 d2_rd5 (.A(RA[0]), .B(ran1), .C(RA[2]), .Y(rh_n5)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 d2_wd6 (.A(wan0), .B(WA[1]), .C(WA[2]), .Y(wh_n6)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 d2_ws6 (.A(wh_n6), .B(wen), .Y(wsel6)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 d2_rd6 (.A(ran0), .B(RA[1]), .C(RA[2]), .Y(rh_n6)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 d2_wd7 (.A(WA[0]), .B(WA[1]), .C(WA[2]), .Y(wh_n7)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nor2_1 d2_ws7 (.A(wh_n7), .B(wen), .Y(wsel7)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__nand3_1 d2_rd7 (.A(RA[0]), .B(RA[1]), .C(RA[2]), .Y(rh_n7)
`ifdef USE_POWER_PINS
    , .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d2_fill0 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d2_fill1 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d2_fill2 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d2_fill3 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d2_fill4 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 d2_fill5 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d2_fill6 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d2_fill7 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d2_fill8 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d2_fill9 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d2_fill10 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d2_fill11 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d2_fill12 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d2_fill13 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d2_fill14 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d2_fill15 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d2_fill16 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 d2_fill17 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_2 d2_fill18 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_1 d2_fill19 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
  rotlay_sc__spacer_4 d2_fill20 (
`ifdef USE_POWER_PINS
    .VGND(VGND), .VPWR(VPWR), .VPB(VPWR), .VNB(VGND)
`endif
  );
endmodule
